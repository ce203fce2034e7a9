v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_buffer.sch: carrier buffer and mixer drivers
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
P 4 5 -1470 -800 -1280 -800 -1280 -300 -1470 -300 -1470 -800 {dash=8}
P 4 5 -1260 -840 -540 -840 -540 -280 -1260 -280 -1260 -840 {dash=8}
P 4 5 540 -840 1260 -840 1260 -280 540 -280 540 -840 {dash=8}
P 4 5 -480 -840 480 -840 480 -280 -480 -280 -480 -840 {dash=8}
P 4 5 -1160 240 -560 240 -560 900 -1160 900 -1160 240 {dash=8}
P 4 5 560 240 1160 240 1160 900 560 900 560 240 {dash=8}
P 4 5 -520 240 40 240 40 900 -520 900 -520 240 {dash=8}
P 4 5 100 240 520 240 520 900 100 900 100 240 {dash=8}
T {llapso_buffer} -1600 -1200 0 0 0.6 0.6 {}
T {Enable} -1460 -830 0 0 0.4 0.4 {}
T {Self-biased input, side A} -1250 -870 0 0 0.4 0.4 {}
T {Self-biased input, side B} 550 -870 0 0 0.4 0.4 {}
T {Second inverters, cross-coupled pair} -470 -870 0 0 0.4 0.4 {}
T {Pre-driver and driver, side A} -1150 210 0 0 0.4 0.4 {}
T {Pre-driver and driver, side B} 570 210 0 0 0.4 0.4 {}
T {CAL_CLK tap} -510 210 0 0 0.4 0.4 {}
T {Tap dummy} 110 210 0 0 0.4 0.4 {}
T {about 24 fF, several
times the input gate} -1250 -500 0 0 0.25 0.25 {}
T {minimum W, long L,
a high feedback R} -960 -450 0 0 0.25 0.25 {}
T {off copy of the B clamp} -1250 -820 0 0 0.25 0.25 {}
T {off copy of the A clamp} 1000 -300 0 0 0.25 0.25 {}
T {half the second inverter,
pulls O2A and O2B into antiphase} -200 -320 0 0 0.25 0.25 {}
T {about 60 fF of mixer gates
and wire, 45 ps edges at tt} -1150 680 0 0 0.25 0.25 {}
T {pre-driver to driver wire} -880 920 0 0 0.25 0.25 {}
T {gates follow CAL_EN, so O2B
sees the load O2A sees;
D5 stays unloaded} 110 920 0 0 0.25 0.25 {}
N -1600 -1000 1560 -1000 {lab=VDD}
N -1560 -100 1580 -100 {lab=VSS}
N -1580 100 1560 100 {lab=VDD}
N -1600 1000 1580 1000 {lab=VSS}
N -1580 100 -1580 -1000 {lab=VDD}
N 1580 -100 1580 1000 {lab=VSS}
N -1500 -550 -1440 -550 {lab=EN}
N -1420 -720 -1440 -720 {lab=EN}
N -1440 -720 -1440 -380 {lab=EN}
N -1440 -380 -1420 -380 {lab=EN}
N -1380 -750 -1380 -1000 {lab=VDD}
N -1380 -720 -1370 -720 {lab=VDD}
N -1370 -720 -1370 -1000 {lab=VDD}
N -1380 -690 -1380 -410 {lab=SLEEP}
N -1380 -550 -1320 -550 {lab=SLEEP}
N -1380 -350 -1380 -100 {lab=VSS}
N -1380 -380 -1370 -380 {lab=VSS}
N -1370 -380 -1370 -100 {lab=VSS}
N -1130 -550 -1160 -550 {lab=XA}
N -1070 -550 -1040 -550 {lab=IA}
N -1040 -720 -1040 -380 {lab=IA}
N -1180 -790 -1180 -1000 {lab=VDD}
N -1180 -730 -1180 -660 {lab=IA}
N -1180 -660 -1040 -660 {lab=IA}
N -1220 -760 -1240 -760 {lab=VDD}
N -1240 -760 -1240 -1000 {lab=VDD}
N -1180 -760 -1170 -760 {lab=VDD}
N -1170 -760 -1170 -1000 {lab=VDD}
N -1180 -370 -1180 -440 {lab=IA}
N -1180 -440 -1040 -440 {lab=IA}
N -1180 -310 -1180 -100 {lab=VSS}
N -1180 -340 -1170 -340 {lab=VSS}
N -1170 -340 -1170 -100 {lab=VSS}
N -1040 -620 -720 -620 {lab=IA}
N -920 -620 -920 -580 {lab=IA}
N -720 -620 -720 -580 {lab=IA}
N -920 -520 -920 -480 {lab=O1A}
N -920 -480 -620 -480 {lab=O1A}
N -720 -520 -720 -480 {lab=O1A}
N -920 -550 -910 -550 {lab=VSS}
N -910 -550 -910 -600 {lab=VSS}
N -720 -550 -710 -550 {lab=VDD}
N -710 -550 -710 -600 {lab=VDD}
N -1040 -720 -660 -720 {lab=IA}
N -1040 -380 -660 -380 {lab=IA}
N -620 -750 -620 -1000 {lab=VDD}
N -620 -720 -610 -720 {lab=VDD}
N -610 -720 -610 -1000 {lab=VDD}
N -620 -690 -620 -410 {lab=O1A}
N -620 -350 -620 -100 {lab=VSS}
N -620 -380 -610 -380 {lab=VSS}
N -610 -380 -610 -100 {lab=VSS}
N -620 -550 -440 -550 {lab=O1A}
N -420 -720 -440 -720 {lab=O1A}
N -440 -720 -440 -380 {lab=O1A}
N -440 -380 -420 -380 {lab=O1A}
N -380 -750 -380 -1000 {lab=VDD}
N -380 -720 -370 -720 {lab=VDD}
N -370 -720 -370 -1000 {lab=VDD}
N -380 -690 -380 -410 {lab=O2A}
N -380 -350 -380 -100 {lab=VSS}
N -380 -380 -370 -380 {lab=VSS}
N -370 -380 -370 -100 {lab=VSS}
N -380 -550 -140 -550 {lab=O2A}
N -120 -720 -140 -720 {lab=O2A}
N -140 -720 -140 -380 {lab=O2A}
N -140 -380 -120 -380 {lab=O2A}
N -80 -750 -80 -1000 {lab=VDD}
N -80 -720 -70 -720 {lab=VDD}
N -70 -720 -70 -1000 {lab=VDD}
N -80 -690 -80 -410 {lab=O2B}
N -80 -350 -80 -100 {lab=VSS}
N -80 -380 -70 -380 {lab=VSS}
N -70 -380 -70 -100 {lab=VSS}
N -80 -600 140 -600 {lab=O2B}
N 80 -500 -140 -500 {lab=O2A}
N 1130 -550 1160 -550 {lab=XB}
N 1070 -550 1040 -550 {lab=IB}
N 1040 -720 1040 -380 {lab=IB}
N 1180 -790 1180 -1000 {lab=VDD}
N 1180 -730 1180 -660 {lab=IB}
N 1180 -660 1040 -660 {lab=IB}
N 1180 -760 1170 -760 {lab=VDD}
N 1170 -760 1170 -1000 {lab=VDD}
N 1180 -370 1180 -440 {lab=IB}
N 1180 -440 1040 -440 {lab=IB}
N 1220 -340 1240 -340 {lab=VSS}
N 1240 -340 1240 -100 {lab=VSS}
N 1180 -310 1180 -100 {lab=VSS}
N 1180 -340 1170 -340 {lab=VSS}
N 1170 -340 1170 -100 {lab=VSS}
N 1040 -620 720 -620 {lab=IB}
N 920 -620 920 -580 {lab=IB}
N 720 -620 720 -580 {lab=IB}
N 920 -520 920 -480 {lab=O1B}
N 920 -480 620 -480 {lab=O1B}
N 720 -520 720 -480 {lab=O1B}
N 920 -550 910 -550 {lab=VSS}
N 910 -550 910 -600 {lab=VSS}
N 720 -550 710 -550 {lab=VDD}
N 710 -550 710 -600 {lab=VDD}
N 1040 -720 660 -720 {lab=IB}
N 1040 -380 660 -380 {lab=IB}
N 620 -750 620 -1000 {lab=VDD}
N 620 -720 610 -720 {lab=VDD}
N 610 -720 610 -1000 {lab=VDD}
N 620 -690 620 -410 {lab=O1B}
N 620 -350 620 -100 {lab=VSS}
N 620 -380 610 -380 {lab=VSS}
N 610 -380 610 -100 {lab=VSS}
N 620 -550 440 -550 {lab=O1B}
N 420 -720 440 -720 {lab=O1B}
N 440 -720 440 -380 {lab=O1B}
N 440 -380 420 -380 {lab=O1B}
N 380 -750 380 -1000 {lab=VDD}
N 380 -720 370 -720 {lab=VDD}
N 370 -720 370 -1000 {lab=VDD}
N 380 -690 380 -410 {lab=O2B}
N 380 -350 380 -100 {lab=VSS}
N 380 -380 370 -380 {lab=VSS}
N 370 -380 370 -100 {lab=VSS}
N 380 -550 140 -550 {lab=O2B}
N 120 -720 140 -720 {lab=O2B}
N 140 -720 140 -380 {lab=O2B}
N 140 -380 120 -380 {lab=O2B}
N 80 -750 80 -1000 {lab=VDD}
N 80 -720 70 -720 {lab=VDD}
N 70 -720 70 -1000 {lab=VDD}
N 80 -690 80 -410 {lab=O2A}
N 80 -350 80 -100 {lab=VSS}
N 80 -380 70 -380 {lab=VSS}
N 70 -380 70 -100 {lab=VSS}
N -1020 320 -980 320 {lab=O3A}
N -980 320 -980 620 {lab=O3A}
N -980 620 -1020 620 {lab=O3A}
N -1060 290 -1060 100 {lab=VDD}
N -1060 320 -1070 320 {lab=VDD}
N -1070 320 -1070 100 {lab=VDD}
N -1060 350 -1060 590 {lab=LO_P}
N -1060 470 -1500 470 {lab=LO_P}
N -1060 650 -1060 1000 {lab=VSS}
N -1060 620 -1070 620 {lab=VSS}
N -1070 620 -1070 1000 {lab=VSS}
N -660 470 -980 470 {lab=O3A}
N -760 530 -760 470 {lab=O3A}
N -760 590 -760 1000 {lab=VSS}
N -620 320 -600 320 {lab=O2A}
N -600 320 -600 620 {lab=O2A}
N -600 620 -620 620 {lab=O2A}
N -660 290 -660 100 {lab=VDD}
N -660 320 -670 320 {lab=VDD}
N -670 320 -670 100 {lab=VDD}
N -660 350 -660 590 {lab=O3A}
N -660 650 -660 790 {lab=N3A}
N -660 850 -660 1000 {lab=VSS}
N -660 620 -670 620 {lab=VSS}
N -670 620 -670 1000 {lab=VSS}
N -660 820 -670 820 {lab=VSS}
N -840 290 -840 100 {lab=VDD}
N -840 320 -850 320 {lab=VDD}
N -850 320 -850 100 {lab=VDD}
N -840 350 -840 420 {lab=O3A}
N -840 420 -660 420 {lab=O3A}
N -600 470 -480 470 {lab=O2A}
N -460 320 -480 320 {lab=O2A}
N -480 320 -480 620 {lab=O2A}
N -480 620 -460 620 {lab=O2A}
N -420 290 -420 100 {lab=VDD}
N -420 320 -410 320 {lab=VDD}
N -410 320 -410 100 {lab=VDD}
N -420 350 -420 590 {lab=C5}
N -420 650 -420 790 {lab=N5A}
N -420 850 -420 1000 {lab=VSS}
N -420 620 -410 620 {lab=VSS}
N -410 620 -410 1000 {lab=VSS}
N -420 820 -410 820 {lab=VSS}
N -240 290 -240 100 {lab=VDD}
N -240 320 -250 320 {lab=VDD}
N -250 320 -250 100 {lab=VDD}
N -240 350 -240 420 {lab=C5}
N -240 420 -420 420 {lab=C5}
N -420 470 -100 470 {lab=C5}
N -100 320 -100 620 {lab=C5}
N -60 290 -60 100 {lab=VDD}
N -60 320 -50 320 {lab=VDD}
N -50 320 -50 100 {lab=VDD}
N -60 350 -60 590 {lab=CAL_CLK}
N -60 470 -20 470 {lab=CAL_CLK}
N -60 650 -60 1000 {lab=VSS}
N -60 620 -50 620 {lab=VSS}
N -50 620 -50 1000 {lab=VSS}
N 460 320 480 320 {lab=O2B}
N 480 320 480 620 {lab=O2B}
N 480 620 460 620 {lab=O2B}
N 420 290 420 100 {lab=VDD}
N 420 320 410 320 {lab=VDD}
N 410 320 410 100 {lab=VDD}
N 420 350 420 590 {lab=D5}
N 420 650 420 790 {lab=N5B}
N 420 850 420 1000 {lab=VSS}
N 420 620 410 620 {lab=VSS}
N 410 620 410 1000 {lab=VSS}
N 420 820 410 820 {lab=VSS}
N 240 290 240 100 {lab=VDD}
N 240 320 250 320 {lab=VDD}
N 250 320 250 100 {lab=VDD}
N 240 350 240 420 {lab=D5}
N 240 420 420 420 {lab=D5}
N 600 470 480 470 {lab=O2B}
N 620 320 600 320 {lab=O2B}
N 600 320 600 620 {lab=O2B}
N 600 620 620 620 {lab=O2B}
N 660 290 660 100 {lab=VDD}
N 660 320 670 320 {lab=VDD}
N 670 320 670 100 {lab=VDD}
N 660 350 660 590 {lab=O3B}
N 660 650 660 790 {lab=N3B}
N 660 850 660 1000 {lab=VSS}
N 660 620 670 620 {lab=VSS}
N 670 620 670 1000 {lab=VSS}
N 660 820 670 820 {lab=VSS}
N 840 290 840 100 {lab=VDD}
N 840 320 850 320 {lab=VDD}
N 850 320 850 100 {lab=VDD}
N 840 350 840 420 {lab=O3B}
N 840 420 660 420 {lab=O3B}
N 660 470 980 470 {lab=O3B}
N 760 530 760 470 {lab=O3B}
N 760 590 760 1000 {lab=VSS}
N 1020 320 980 320 {lab=O3B}
N 980 320 980 620 {lab=O3B}
N 980 620 1020 620 {lab=O3B}
N 1060 290 1060 100 {lab=VDD}
N 1060 320 1070 320 {lab=VDD}
N 1070 320 1070 100 {lab=VDD}
N 1060 350 1060 590 {lab=LO_N}
N 1060 470 1500 470 {lab=LO_N}
N 1060 650 1060 1000 {lab=VSS}
N 1060 620 1070 620 {lab=VSS}
N 1070 620 1070 1000 {lab=VSS}
C {devices/iopin.sym} -1600 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1600 1000 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1500 -550 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -1500 -900 0 0 {name=p4 lab=CAL_EN}
C {devices/ipin.sym} -1500 -870 0 0 {name=p5 lab=XA}
C {devices/ipin.sym} 1500 -870 0 1 {name=p6 lab=XB}
C {devices/opin.sym} -1500 470 0 1 {name=p7 lab=LO_P}
C {devices/opin.sym} 1500 470 0 0 {name=p8 lab=LO_N}
C {devices/opin.sym} 1500 -900 0 0 {name=p9 lab=CAL_CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -380 0 0 {name=MSN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -720 0 0 {name=MSP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1100 -550 3 0 {name=CCA model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -550 1 0 {name=CCB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -380 0 0 {name=M1NA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -720 0 0 {name=M1PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 -550 0 0 {name=MFNA w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -550 2 1 {name=MFPA w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -340 0 0 {name=MCA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -760 0 0 {name=MDA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -380 0 1 {name=M1NB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -720 0 1 {name=M1PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -550 0 1 {name=MFNB w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -550 2 0 {name=MFPB w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 1 {name=MCB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -340 0 1 {name=MDB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -380 0 0 {name=M2NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -720 0 0 {name=M2PA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 1 {name=M2NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -720 0 1 {name=M2PB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -380 0 0 {name=MXNA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -720 0 0 {name=MXPA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 1 {name=MXNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -720 0 1 {name=MXPB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 620 0 1 {name=M3NA w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 820 0 1 {name=M3EA w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 320 0 1 {name=M3PA w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 320 0 1 {name=M3QA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 620 0 0 {name=M3NB w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 820 0 0 {name=M3EB w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 320 0 0 {name=M3PB w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 320 0 0 {name=M3QB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 620 0 1 {name=M4NA w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 320 0 1 {name=M4PA w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 620 0 0 {name=M4NB w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=M4PB w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 620 0 0 {name=M5NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 820 0 0 {name=M5EA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 320 0 0 {name=M5PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 320 0 1 {name=M5QA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 620 0 0 {name=M6N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 320 0 0 {name=M6P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 620 0 1 {name=M5NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 820 0 1 {name=M5EB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 320 0 1 {name=M5PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 320 0 0 {name=M5QB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -760 560 0 0 {name=WO3A model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 560 0 0 {name=WO3B model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} -1320 -550 0 1 {name=l1 lab=SLEEP}
C {devices/lab_pin.sym} -1160 -550 0 0 {name=l2 lab=XA}
C {devices/lab_pin.sym} 1160 -550 0 1 {name=l3 lab=XB}
C {devices/lab_pin.sym} -1220 -340 0 0 {name=l4 lab=SLEEP}
C {devices/lab_pin.sym} 1220 -760 0 1 {name=l5 lab=EN}
C {devices/lab_pin.sym} -960 -550 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} -760 -550 0 0 {name=l7 lab=SLEEP}
C {devices/lab_pin.sym} -910 -600 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -710 -600 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 960 -550 0 1 {name=l10 lab=EN}
C {devices/lab_pin.sym} 760 -550 0 1 {name=l11 lab=SLEEP}
C {devices/lab_pin.sym} 910 -600 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 710 -600 0 0 {name=l13 lab=VDD}
C {devices/lab_wire.sym} -980 -620 0 1 {name=l14 lab=IA}
C {devices/lab_wire.sym} 980 -620 0 0 {name=l15 lab=IB}
C {devices/lab_wire.sym} -520 -550 0 1 {name=l16 lab=O1A}
C {devices/lab_wire.sym} 520 -550 0 0 {name=l17 lab=O1B}
C {devices/lab_wire.sym} -260 -550 0 1 {name=l18 lab=O2A}
C {devices/lab_wire.sym} 260 -550 0 0 {name=l19 lab=O2B}
C {devices/lab_pin.sym} -800 320 0 1 {name=l20 lab=EN}
C {devices/lab_pin.sym} -620 820 0 1 {name=l21 lab=EN}
C {devices/lab_pin.sym} 800 320 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 620 820 0 0 {name=l23 lab=EN}
C {devices/lab_wire.sym} -540 470 0 1 {name=l24 lab=O2A}
C {devices/lab_wire.sym} 540 470 0 0 {name=l25 lab=O2B}
C {devices/lab_wire.sym} -900 470 0 1 {name=l26 lab=O3A}
C {devices/lab_wire.sym} 900 470 0 0 {name=l27 lab=O3B}
C {devices/lab_wire.sym} -660 720 0 0 {name=l28 lab=N3A}
C {devices/lab_wire.sym} 660 720 0 1 {name=l29 lab=N3B}
C {devices/lab_pin.sym} -460 820 0 0 {name=l30 lab=CAL_EN}
C {devices/lab_pin.sym} -200 320 0 1 {name=l31 lab=CAL_EN}
C {devices/lab_pin.sym} 460 820 0 1 {name=l32 lab=CAL_EN}
C {devices/lab_pin.sym} 200 320 0 0 {name=l33 lab=CAL_EN}
C {devices/lab_wire.sym} -300 470 0 1 {name=l34 lab=C5}
C {devices/lab_wire.sym} -420 720 0 0 {name=l35 lab=N5A}
C {devices/lab_wire.sym} 420 720 0 1 {name=l36 lab=N5B}
C {devices/lab_wire.sym} 420 520 0 1 {name=l37 lab=D5}
C {devices/lab_pin.sym} -20 470 0 1 {name=l38 lab=CAL_CLK}
C {devices/lab_wire.sym} -1240 470 0 1 {name=l39 lab=LO_P}
C {devices/lab_wire.sym} 1240 470 0 0 {name=l40 lab=LO_N}
