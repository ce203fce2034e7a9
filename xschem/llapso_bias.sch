v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_bias.sch: stage bias, Vcnt transconductor and TG replica
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
P 4 5 -2080 -540 -1900 -540 -1900 -230 -2080 -230 -2080 -540 {dash=8}
P 4 5 -1900 -560 -1340 -560 -1340 240 -1900 240 -1900 -560 {dash=8}
P 4 5 -1300 -340 -940 -340 -940 540 -1300 540 -1300 -340 {dash=8}
P 4 5 -920 -560 -640 -560 -640 540 -920 540 -920 -560 {dash=8}
P 4 5 -640 -560 -300 -560 -300 240 -640 240 -640 -560 {dash=8}
P 4 5 -290 -560 -100 -560 -100 380 -290 380 -290 -560 {dash=8}
P 4 5 0 -560 380 -560 380 380 0 380 0 -560 {dash=8}
P 4 5 420 -560 1000 -560 1000 540 420 540 420 -560 {dash=8}
T {llapso_bias} -2200 -780 0 0 0.6 0.6 {}
T {Enable} -2070 -570 0 0 0.4 0.4 {}
T {Vcnt transconductor and mirror} -1890 -590 0 0 0.4 0.4 {}
T {IBIAS input, bias diode} -1290 -390 0 0 0.4 0.4 {}
T {Replica current} -910 -590 0 0 0.4 0.4 {}
T {NMOS gate drive} -630 -590 0 0 0.4 0.4 {}
T {Replica inverter} -280 -590 0 0 0.4 0.4 {}
T {PMOS gate drive} 10 -590 0 0 0.4 0.4 {}
T {Bias-ready detector} 430 -590 0 0 0.4 0.4 {}
T {long L, four times the Vcnt current} -1560 -530 0 0 0.25 0.25 {}
T {mirror gate line} -1510 -270 0 0 0.25 0.25 {}
T {long L, on over
0.3 to 0.9 V} -1880 -90 0 0 0.25 0.25 {}
T {about 4 kOhm,
sets the slope} -1880 -10 0 0 0.25 0.25 {}
T {carries IBIAS at ss} -1010 -330 0 0 0.25 0.25 {}
T {the stage NMOS's size, 1:1;
a 2 um diode's Vt
mismatch gave 4 % sigma} -1280 490 0 0 0.25 0.25 {}
T {twice the bias current} -620 -530 0 0 0.25 0.25 {}
T {24 TG NMOS in parallel
at twice the bias current} -620 -20 0 0 0.25 0.25 {}
T {an eighth of the
stage devices} -280 400 0 0 0.25 0.25 {}
T {24 TG PMOS in parallel} 130 -130 0 0 0.25 0.25 {}
T {0.8 to 2.3 uA pull-up} 530 -400 0 0 0.25 0.25 {}
T {a quarter of the bias
diode, 8 times the pull-up} 530 360 0 0 0.25 0.25 {}
N -2200 -600 1100 -600 {lab=VDD}
N -2200 600 1100 600 {lab=VSS}
N -2200 -370 -2040 -370 {lab=EN}
N -2020 -450 -2040 -450 {lab=EN}
N -2040 -450 -2040 -290 {lab=EN}
N -2040 -290 -2020 -290 {lab=EN}
N -1980 -480 -1980 -600 {lab=VDD}
N -1980 -450 -1970 -450 {lab=VDD}
N -1970 -450 -1970 -600 {lab=VDD}
N -1980 -420 -1980 -320 {lab=SLEEP}
N -1980 -370 -1920 -370 {lab=SLEEP}
N -1980 -260 -1980 600 {lab=VSS}
N -1980 -290 -1970 -290 {lab=VSS}
N -1970 -290 -1970 600 {lab=VSS}
N -1840 -480 -1840 -600 {lab=VDD}
N -1840 -450 -1830 -450 {lab=VDD}
N -1830 -450 -1830 -600 {lab=VDD}
N -1840 -420 -1840 -360 {lab=PD}
N -1840 -360 -1640 -360 {lab=PD}
N -1640 -480 -1640 -600 {lab=VDD}
N -1640 -450 -1650 -450 {lab=VDD}
N -1650 -450 -1650 -600 {lab=VDD}
N -1640 -420 -1640 -180 {lab=PD}
N -1600 -450 -1480 -450 {lab=PD}
N -1560 -450 -1560 -400 {lab=PD}
N -1560 -400 -1640 -400 {lab=PD}
N -1440 -480 -1440 -600 {lab=VDD}
N -1440 -450 -1430 -450 {lab=VDD}
N -1430 -450 -1430 -600 {lab=VDD}
N -1440 -420 -1440 -100 {lab=NBIAS}
N -1440 -100 -1120 -100 {lab=NBIAS}
N -1540 -320 -1540 -340 {lab=PD}
N -1540 -340 -1640 -340 {lab=PD}
N -1540 -260 -1540 600 {lab=VSS}
N -1640 -120 -1640 -30 {lab=SRC}
N -1640 30 -1640 120 {lab=FOOT}
N -1640 -150 -1630 -150 {lab=VSS}
N -1630 -150 -1630 -200 {lab=VSS}
N -1640 180 -1640 600 {lab=VSS}
N -1640 150 -1630 150 {lab=VSS}
N -1630 150 -1630 600 {lab=VSS}
N -1200 -230 -1200 -280 {lab=IBIAS}
N -1200 -280 -1040 -280 {lab=IBIAS}
N -1040 -280 -1040 -230 {lab=IBIAS}
N -1200 -170 -1200 -120 {lab=NBIAS}
N -1200 -120 -1040 -120 {lab=NBIAS}
N -1040 -120 -1040 -170 {lab=NBIAS}
N -1120 -120 -1120 420 {lab=NBIAS}
N -1200 -200 -1190 -200 {lab=VSS}
N -1190 -200 -1190 -250 {lab=VSS}
N -1040 -200 -1030 -200 {lab=VDD}
N -1030 -200 -1030 -250 {lab=VDD}
N -1120 480 -1120 600 {lab=VSS}
N -1120 450 -1110 450 {lab=VSS}
N -1110 450 -1110 600 {lab=VSS}
N -1160 450 -1180 450 {lab=NBIAS}
N -1180 450 -1180 380 {lab=NBIAS}
N -1180 380 -1120 380 {lab=NBIAS}
N -940 420 -940 360 {lab=NBIAS}
N -940 360 -1120 360 {lab=NBIAS}
N -940 480 -940 600 {lab=VSS}
N -940 450 -930 450 {lab=VSS}
N -930 450 -930 600 {lab=VSS}
N -860 -480 -860 -600 {lab=VDD}
N -860 -450 -850 -450 {lab=VDD}
N -850 -450 -850 -600 {lab=VDD}
N -860 -420 -860 -360 {lab=PR}
N -860 -360 -700 -360 {lab=PR}
N -700 -480 -700 -600 {lab=VDD}
N -700 -450 -710 -450 {lab=VDD}
N -710 -450 -710 -600 {lab=VDD}
N -700 -420 -700 420 {lab=PR}
N -660 -450 -480 -450 {lab=PR}
N -620 -450 -620 -400 {lab=PR}
N -620 -400 -700 -400 {lab=PR}
N -700 480 -700 600 {lab=VSS}
N -700 450 -690 450 {lab=VSS}
N -690 450 -690 600 {lab=VSS}
N -440 -480 -440 -600 {lab=VDD}
N -440 -450 -430 -450 {lab=VDD}
N -430 -450 -430 -600 {lab=VDD}
N -440 -420 -440 -180 {lab=VGN}
N -480 -150 -500 -150 {lab=VGN}
N -500 -150 -500 -200 {lab=VGN}
N -500 -200 -440 -200 {lab=VGN}
N -440 -120 -440 70 {lab=NS}
N -440 -150 -430 -150 {lab=VSS}
N -430 -150 -430 -100 {lab=VSS}
N -440 100 -430 100 {lab=VSS}
N -430 100 -430 50 {lab=VSS}
N -440 130 -440 200 {lab=VMID}
N -440 200 -200 200 {lab=VMID}
N -600 -280 -600 -320 {lab=VGN}
N -600 -320 -440 -320 {lab=VGN}
N -600 -220 -600 600 {lab=VSS}
N -600 -250 -590 -250 {lab=VSS}
N -590 -250 -590 600 {lab=VSS}
N -200 -480 -200 -600 {lab=VDD}
N -200 -450 -190 -450 {lab=VDD}
N -190 -450 -190 -600 {lab=VDD}
N -200 -420 -200 -280 {lab=VR}
N -200 -220 -200 270 {lab=VMID}
N -240 -250 -260 -250 {lab=VMID}
N -260 -250 -260 -190 {lab=VMID}
N -260 -190 -200 -190 {lab=VMID}
N -200 -250 -190 -250 {lab=VDD}
N -190 -250 -190 -300 {lab=VDD}
N -200 330 -200 600 {lab=VSS}
N -200 300 -190 300 {lab=VSS}
N -190 300 -190 600 {lab=VSS}
N -200 -160 100 -160 {lab=VMID}
N 100 -160 100 -130 {lab=VMID}
N 100 -70 100 270 {lab=VGP}
N 60 -100 40 -100 {lab=VGP}
N 40 -100 40 -40 {lab=VGP}
N 40 -40 100 -40 {lab=VGP}
N 100 -100 110 -100 {lab=VDD}
N 110 -100 110 -150 {lab=VDD}
N 100 330 100 600 {lab=VSS}
N 100 300 110 300 {lab=VSS}
N 110 300 110 600 {lab=VSS}
N 280 -480 280 -600 {lab=VDD}
N 280 -450 290 -450 {lab=VDD}
N 290 -450 290 -600 {lab=VDD}
N 280 -420 280 0 {lab=VGP}
N 280 0 100 0 {lab=VGP}
N 500 -480 500 -600 {lab=VDD}
N 500 -450 510 -450 {lab=VDD}
N 510 -450 510 -600 {lab=VDD}
N 500 -420 500 420 {lab=DETECT}
N 500 480 500 600 {lab=VSS}
N 500 450 510 450 {lab=VSS}
N 510 450 510 600 {lab=VSS}
N 500 0 640 0 {lab=DETECT}
N 600 -170 600 0 {lab=DETECT}
N 600 -230 600 -250 {lab=VDD}
N 600 -250 610 -250 {lab=VDD}
N 600 -200 610 -200 {lab=VDD}
N 610 -200 610 -250 {lab=VDD}
N 660 -150 640 -150 {lab=DETECT}
N 640 -150 640 150 {lab=DETECT}
N 640 150 660 150 {lab=DETECT}
N 700 -180 700 -600 {lab=VDD}
N 700 -150 710 -150 {lab=VDD}
N 710 -150 710 -600 {lab=VDD}
N 700 -120 700 120 {lab=KICK_N}
N 700 180 700 600 {lab=VSS}
N 700 150 710 150 {lab=VSS}
N 710 150 710 600 {lab=VSS}
N 700 0 840 0 {lab=KICK_N}
N 860 -150 840 -150 {lab=KICK_N}
N 840 -150 840 150 {lab=KICK_N}
N 840 150 860 150 {lab=KICK_N}
N 900 -180 900 -600 {lab=VDD}
N 900 -150 910 -150 {lab=VDD}
N 910 -150 910 -600 {lab=VDD}
N 900 -120 900 120 {lab=KICK}
N 900 180 900 600 {lab=VSS}
N 900 150 910 150 {lab=VSS}
N 910 150 910 600 {lab=VSS}
N 900 0 1100 0 {lab=KICK}
C {devices/iopin.sym} -2200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -2200 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -2200 -370 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -2200 -150 0 0 {name=p4 lab=VCNT}
C {devices/ipin.sym} -2200 -120 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} 1100 -300 0 0 {name=p6 lab=NBIAS}
C {devices/opin.sym} 1100 -270 0 0 {name=p7 lab=VGN}
C {devices/opin.sym} 1100 -240 0 0 {name=p8 lab=VGP}
C {devices/opin.sym} 1100 0 0 0 {name=p9 lab=KICK}
C {devices/opin.sym} 1100 60 0 0 {name=p10 lab=KICK_N}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -290 0 0 {name=MSN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -450 0 0 {name=MSP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -200 0 0 {name=MIB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -200 2 1 {name=MIBP w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 450 0 0 {name=MD w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 450 0 0 {name=MCL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 -150 0 0 {name=MGM w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1640 0 0 0 {name=RDEG model=rhigh w=0.5u l=1.4u m=1 b=0 body=VSS spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 150 0 0 {name=MFT w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1620 -450 0 1 {name=MPD w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1460 -450 0 0 {name=MPO w=16u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1860 -450 0 0 {name=MPOFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 450 0 0 {name=MNR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -450 0 1 {name=MPR w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -450 0 0 {name=MPROFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -450 0 0 {name=MRH w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -250 0 0 {name=MRP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 300 0 0 {name=MRN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -450 0 0 {name=MPGN w=8u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -150 0 0 {name=MNGN w=16u l=0.25u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 100 0 0 {name=MSG w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -250 0 0 {name=MGNOFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=MPGP w=32u l=0.25u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=MNGP w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -450 0 0 {name=MGPOFF w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 450 0 0 {name=MKDN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -450 0 0 {name=MKDP w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MKDE w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 0 {name=MKIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -150 0 0 {name=MKIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 150 0 0 {name=MKON w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -150 0 0 {name=MKOP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -1540 -290 0 0 {name=WPD model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -1920 -370 0 1 {name=l1 lab=SLEEP}
C {devices/lab_pin.sym} -1880 -450 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} -1680 -150 0 0 {name=l3 lab=VCNT}
C {devices/lab_pin.sym} -1630 -200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -1680 150 0 0 {name=l5 lab=EN}
C {devices/lab_wire.sym} -1600 -400 0 1 {name=l6 lab=PD}
C {devices/lab_wire.sym} -1640 -70 0 1 {name=l7 lab=SRC}
C {devices/lab_wire.sym} -1640 80 0 1 {name=l8 lab=FOOT}
C {devices/lab_pin.sym} -1240 -200 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} -1080 -200 0 0 {name=l10 lab=SLEEP}
C {devices/lab_pin.sym} -1190 -250 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -1030 -250 0 1 {name=l12 lab=VDD}
C {devices/lab_wire.sym} -1100 -280 0 1 {name=l13 lab=IBIAS}
C {devices/lab_wire.sym} -1120 100 0 1 {name=l14 lab=NBIAS}
C {devices/lab_pin.sym} -980 450 0 0 {name=l15 lab=SLEEP}
C {devices/lab_pin.sym} -900 -450 0 0 {name=l16 lab=EN}
C {devices/lab_wire.sym} -700 0 0 1 {name=l17 lab=PR}
C {devices/lab_pin.sym} -740 450 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} -640 -250 0 0 {name=l19 lab=KICK}
C {devices/lab_pin.sym} -430 -100 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -480 100 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} -430 50 0 1 {name=l22 lab=VSS}
C {devices/lab_wire.sym} -440 -280 0 1 {name=l23 lab=VGN}
C {devices/lab_wire.sym} -440 -40 0 1 {name=l24 lab=NS}
C {devices/lab_pin.sym} -240 -450 0 0 {name=l25 lab=SLEEP}
C {devices/lab_pin.sym} -190 -300 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -240 300 0 0 {name=l27 lab=NBIAS}
C {devices/lab_wire.sym} -200 -350 0 1 {name=l28 lab=VR}
C {devices/lab_wire.sym} -200 100 0 1 {name=l29 lab=VMID}
C {devices/lab_pin.sym} 110 -150 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 60 300 0 0 {name=l31 lab=NBIAS}
C {devices/lab_pin.sym} 240 -450 0 0 {name=l32 lab=KICK_N}
C {devices/lab_wire.sym} 100 150 0 1 {name=l33 lab=VGP}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 460 450 0 0 {name=l35 lab=NBIAS}
C {devices/lab_wire.sym} 500 200 0 1 {name=l36 lab=DETECT}
C {devices/lab_wire.sym} 780 0 0 1 {name=l37 lab=KICK_N}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 610 -250 0 1 {name=l39 lab=VDD}
