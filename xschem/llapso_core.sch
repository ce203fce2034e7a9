v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_core.sch: two-stage phase-shift loop with enable
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
P 4 5 -1000 -540 -780 -540 -780 -300 -1000 -300 -1000 -540 {dash=8}
P 4 5 -120 -540 120 -540 120 -400 -120 -400 -120 -540 {dash=8}
P 4 5 -840 -280 -90 -280 -90 340 -840 340 -840 -280 {dash=8}
P 4 5 90 -280 840 -280 840 340 90 340 90 -280 {dash=8}
T {llapso_core} -1100 -760 0 0 0.6 0.6 {}
T {Enable} -990 -570 0 0 0.4 0.4 {}
T {Header} -110 -570 0 0 0.4 0.4 {}
T {Half A} -830 -310 0 0 0.4 0.4 {}
T {Half B} 750 -310 0 0 0.4 0.4 {}
T {low drop at the
stage current} 140 -520 0 0 0.25 0.25 {}
T {holds INA opposite XA,
so C of stage B starts at 0 V} -820 -270 0 0 0.25 0.25 {}
T {holds INB opposite XB,
so C of stage A starts at 0 V} 540 250 0 0 0.25 0.25 {}
T {dummies copy the kick
on the other half} -60 230 0 0 0.25 0.25 {}
N -1100 -600 1100 -600 {lab=VDD}
N -1100 600 1100 600 {lab=VSS}
N -1100 -420 -960 -420 {lab=EN}
N -940 -480 -960 -480 {lab=EN}
N -960 -480 -960 -360 {lab=EN}
N -960 -360 -940 -360 {lab=EN}
N -900 -510 -900 -600 {lab=VDD}
N -900 -480 -890 -480 {lab=VDD}
N -890 -480 -890 -600 {lab=VDD}
N -900 -450 -900 -390 {lab=SLEEP}
N -900 -420 -840 -420 {lab=SLEEP}
N -900 -330 -900 600 {lab=VSS}
N -900 -360 -890 -360 {lab=VSS}
N -890 -360 -890 600 {lab=VSS}
N 0 -510 0 -600 {lab=VDD}
N 0 -480 10 -480 {lab=VDD}
N 10 -480 10 -600 {lab=VDD}
N -40 -480 -80 -480 {lab=SLEEP}
N 0 -450 0 -380 {lab=VDDC}
N -360 -380 360 -380 {lab=VDDC}
N -360 -380 -360 -140 {lab=VDDC}
N 360 -380 360 -140 {lab=VDDC}
N -440 -140 -440 -600 {lab=VDD}
N 440 -140 440 -600 {lab=VDD}
N -440 140 -440 600 {lab=VSS}
N 440 140 440 600 {lab=VSS}
N -360 140 -360 170 {lab=TRIM0}
N -340 140 -340 170 {lab=TRIM1}
N -320 140 -320 170 {lab=TRIM2}
N 360 140 360 170 {lab=TRIM0}
N 340 140 340 170 {lab=TRIM1}
N 320 140 320 170 {lab=TRIM2}
N -520 20 -560 20 {lab=NBIAS}
N -520 40 -560 40 {lab=VGN}
N -520 60 -560 60 {lab=VGP}
N 520 20 560 20 {lab=NBIAS}
N 520 40 560 40 {lab=VGN}
N 520 60 560 60 {lab=VGP}
N -280 40 -240 40 {lab=INB}
N 280 40 240 40 {lab=INA}
N -740 -40 -520 -40 {lab=INA}
N -680 -230 -680 -600 {lab=VDD}
N -680 -200 -670 -200 {lab=VDD}
N -670 -200 -670 -600 {lab=VDD}
N -680 -170 -680 -40 {lab=INA}
N -740 90 -740 -40 {lab=INA}
N -740 150 -740 600 {lab=VSS}
N -740 120 -730 120 {lab=VSS}
N -730 120 -730 600 {lab=VSS}
N -780 120 -800 120 {lab=VSS}
N -800 120 -800 600 {lab=VSS}
N 740 -40 520 -40 {lab=INB}
N 680 -230 680 -600 {lab=VDD}
N 680 -200 670 -200 {lab=VDD}
N 670 -200 670 -600 {lab=VDD}
N 720 -200 740 -200 {lab=VDD}
N 740 -200 740 -600 {lab=VDD}
N 680 -170 680 -40 {lab=INB}
N 740 90 740 -40 {lab=INB}
N 740 150 740 600 {lab=VSS}
N 740 120 730 120 {lab=VSS}
N 730 120 730 600 {lab=VSS}
N -280 -40 -160 -40 {lab=XA}
N -160 -170 -160 -40 {lab=XA}
N -160 -230 -160 -300 {lab=VDD}
N -160 -200 -150 -200 {lab=VDD}
N -150 -200 -150 -300 {lab=VDD}
N -200 -200 -220 -200 {lab=VDD}
N -220 -200 -220 -300 {lab=VDD}
N -220 -300 -150 -300 {lab=VDD}
N -160 90 -160 -40 {lab=XA}
N -160 150 -160 600 {lab=VSS}
N -160 120 -150 120 {lab=VSS}
N -150 120 -150 600 {lab=VSS}
N 280 -40 160 -40 {lab=XB}
N 160 -170 160 -40 {lab=XB}
N 160 -230 160 -300 {lab=VDD}
N 160 -200 150 -200 {lab=VDD}
N 150 -200 150 -300 {lab=VDD}
N 150 -300 160 -300 {lab=VDD}
N 160 90 160 -40 {lab=XB}
N 160 150 160 600 {lab=VSS}
N 160 120 150 120 {lab=VSS}
N 150 120 150 600 {lab=VSS}
N 200 120 220 120 {lab=VSS}
N 220 120 220 600 {lab=VSS}
C {devices/iopin.sym} -1100 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1100 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1100 -420 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -1100 -240 0 0 {name=p4 lab=KICK}
C {devices/ipin.sym} -1100 -210 0 0 {name=p5 lab=KICK_N}
C {devices/ipin.sym} -1100 200 0 0 {name=p6 lab=NBIAS}
C {devices/ipin.sym} -1100 230 0 0 {name=p7 lab=VGN}
C {devices/ipin.sym} -1100 260 0 0 {name=p8 lab=VGP}
C {devices/ipin.sym} -1100 320 0 0 {name=p9 lab=TRIM0}
C {devices/ipin.sym} -1100 350 0 0 {name=p10 lab=TRIM1}
C {devices/ipin.sym} -1100 380 0 0 {name=p11 lab=TRIM2}
C {devices/opin.sym} 1100 -240 0 0 {name=p12 lab=XA}
C {devices/opin.sym} 1100 -210 0 0 {name=p13 lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -360 0 0 {name=MSN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -480 0 0 {name=MSP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -480 0 0 {name=MH w=20u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {llapso_stage.sym} -400 0 0 0 {name=XSTA}
C {llapso_stage.sym} 400 0 0 1 {name=XSTB}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 120 0 0 {name=MKA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 1 {name=MKB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MKIA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 1 {name=MKIB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -200 0 0 {name=MDA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 120 0 1 {name=MDB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 120 0 0 {name=MDIA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 1 {name=MDIB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -840 -420 0 1 {name=l1 lab=SLEEP}
C {devices/lab_pin.sym} -80 -480 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} -360 170 1 0 {name=l3 lab=TRIM0}
C {devices/lab_pin.sym} -340 170 1 0 {name=l4 lab=TRIM1}
C {devices/lab_pin.sym} -320 170 1 0 {name=l5 lab=TRIM2}
C {devices/lab_pin.sym} 360 170 1 0 {name=l6 lab=TRIM0}
C {devices/lab_pin.sym} 340 170 1 0 {name=l7 lab=TRIM1}
C {devices/lab_pin.sym} 320 170 1 0 {name=l8 lab=TRIM2}
C {devices/lab_pin.sym} -560 20 0 0 {name=l9 lab=NBIAS}
C {devices/lab_pin.sym} -560 40 0 0 {name=l10 lab=VGN}
C {devices/lab_pin.sym} -560 60 0 0 {name=l11 lab=VGP}
C {devices/lab_pin.sym} 560 20 0 1 {name=l12 lab=NBIAS}
C {devices/lab_pin.sym} 560 40 0 1 {name=l13 lab=VGN}
C {devices/lab_pin.sym} 560 60 0 1 {name=l14 lab=VGP}
C {devices/lab_pin.sym} -240 40 0 1 {name=l15 lab=INB}
C {devices/lab_pin.sym} 240 40 0 0 {name=l16 lab=INA}
C {devices/lab_wire.sym} -600 -40 0 0 {name=l17 lab=INA}
C {devices/lab_wire.sym} 620 -40 0 1 {name=l18 lab=INB}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l19 lab=KICK_N}
C {devices/lab_pin.sym} 780 120 0 1 {name=l20 lab=KICK}
C {devices/lab_pin.sym} -200 120 0 0 {name=l21 lab=KICK}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l22 lab=KICK_N}
C {devices/lab_wire.sym} -200 -40 0 0 {name=l23 lab=XA}
C {devices/lab_wire.sym} 220 -40 0 1 {name=l24 lab=XB}
C {devices/lab_wire.sym} -190 -300 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 150 -300 0 0 {name=l26 lab=VDD}
C {devices/lab_wire.sym} -220 -380 0 0 {name=l27 lab=VDDC}
