v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_stage.sch: current-starved gain stage with R and C
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
P 4 5 -60 -270 130 -270 130 370 -60 370 -60 -270 {dash=8}
P 4 5 -420 -90 -80 -90 -80 90 -420 90 -420 -90 {dash=8}
P 4 5 -540 190 -140 190 -140 470 -540 470 -540 190 {dash=8}
P 4 5 250 -30 620 -30 620 190 250 190 250 -30 {dash=8}
T {llapso_stage} -640 -640 0 0 0.6 0.6 {}
T {Inverter} -50 -300 0 0 0.4 0.4 {}
T {Transmission-gate R} -410 -120 0 0 0.4 0.4 {}
T {NMOS gate bias} -530 150 0 0 0.4 0.4 {}
T {Series C and trim} 260 -60 0 0 0.4 0.4 {}
T {1:1 mirror of
the bias diode} 130 290 0 0 0.25 0.25 {}
T {W sets R and centres code 4,
L 0.25 um for low channel C} -410 100 0 0 0.25 0.25 {}
T {about 24 fF,
3x the NMOS gate} -400 210 0 0 0.25 0.25 {}
T {about 55 kOhm, bias
pole near 100 MHz} -200 360 0 0 0.25 0.25 {}
T {about 56 fF, loop
gain near 2 at code 0} 150 80 0 0 0.25 0.25 {}
N -640 -520 720 -520 {lab=VDD}
N -640 520 720 520 {lab=VSS}
N -640 -300 20 -300 {lab=VDDC}
N 20 -300 20 -230 {lab=VDDC}
N 20 -200 30 -200 {lab=VDD}
N 30 -200 30 -520 {lab=VDD}
N 20 -170 20 270 {lab=OUT}
N 20 330 20 520 {lab=VSS}
N 20 300 30 300 {lab=VSS}
N 30 300 30 520 {lab=VSS}
N -640 -100 -480 -100 {lab=IN}
N -480 -200 -480 200 {lab=IN}
N -480 -200 -20 -200 {lab=IN}
N -480 -60 -140 -60 {lab=IN}
N -340 -60 -340 -30 {lab=IN}
N -140 -60 -140 -30 {lab=IN}
N -340 30 -340 60 {lab=OUT}
N -140 30 -140 60 {lab=OUT}
N -340 60 20 60 {lab=OUT}
N -340 0 -330 0 {lab=VSS}
N -330 0 -330 -40 {lab=VSS}
N -140 0 -130 0 {lab=VDD}
N -130 0 -130 -40 {lab=VDD}
N -480 260 -480 300 {lab=GN}
N -480 300 -20 300 {lab=GN}
N -240 300 -240 340 {lab=GN}
N -240 400 -240 440 {lab=NBIAS}
N -640 440 -240 440 {lab=NBIAS}
N 20 0 420 0 {lab=OUT}
N 300 0 300 30 {lab=OUT}
N 300 90 300 160 {lab=NEXT}
N 300 160 420 160 {lab=NEXT}
N 360 160 360 240 {lab=NEXT}
N 360 240 700 240 {lab=NEXT}
N 200 0 200 -100 {lab=OUT}
N 200 -100 700 -100 {lab=OUT}
C {devices/iopin.sym} -640 -520 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 -300 0 1 {name=p2 lab=VDDC}
C {devices/iopin.sym} -640 520 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -640 440 0 0 {name=p4 lab=NBIAS}
C {devices/ipin.sym} -640 -440 0 0 {name=p5 lab=VGN}
C {devices/ipin.sym} -640 -400 0 0 {name=p6 lab=VGP}
C {devices/ipin.sym} -640 -360 0 0 {name=p7 lab=TRIM0}
C {devices/ipin.sym} -640 -340 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -640 -320 0 0 {name=p9 lab=TRIM2}
C {devices/iopin.sym} -640 -100 0 1 {name=p10 lab=IN}
C {devices/opin.sym} 700 -100 0 0 {name=p11 lab=OUT}
C {devices/opin.sym} 700 240 0 0 {name=p12 lab=NEXT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 0 0 0 {name=RN w=0.665u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 2 1 {name=RP w=1.33u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -480 230 0 0 {name=CN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -240 370 0 1 {name=RB model=rhigh w=0.5u l=20u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {llapso_trim.sym} 420 80 0 0 {name=XTRIM}
C {devices/lab_pin.sym} -380 0 0 0 {name=l1 lab=VGN}
C {devices/lab_pin.sym} -180 0 0 0 {name=l2 lab=VGP}
C {devices/lab_pin.sym} -330 -40 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -130 -40 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 500 40 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 500 60 0 1 {name=l6 lab=TRIM0}
C {devices/lab_pin.sym} 500 80 0 1 {name=l7 lab=TRIM1}
C {devices/lab_pin.sym} 500 100 0 1 {name=l8 lab=TRIM2}
C {devices/lab_pin.sym} 500 120 0 1 {name=l9 lab=VSS}
C {devices/lab_wire.sym} -360 300 0 0 {name=l10 lab=GN}
