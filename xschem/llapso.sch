v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso.sch: top level of the local oscillator
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
P 4 5 -820 420 820 420 820 620 -820 620 -820 420 {dash=8}
T {llapso} -1000 -560 0 0 0.6 0.6 {}
T {Bias and tuning} -700 -220 0 0 0.4 0.4 {}
T {Oscillator core} -100 -220 0 0 0.4 0.4 {}
T {Output buffer} 500 -220 0 0 0.4 0.4 {}
T {Wire loads between blocks} -810 630 0 0 0.4 0.4 {}
T {NBIAS about 40 um of Metal2 to both stages, EN runs to all three blocks} -810 680 0 0 0.25 0.25 {}
N -1000 -400 1000 -400 {lab=VDD}
N -1000 400 1000 400 {lab=VSS}
N -600 -160 -600 -400 {lab=VDD}
N 0 -160 0 -400 {lab=VDD}
N 600 -160 600 -400 {lab=VDD}
N -600 160 -600 400 {lab=VSS}
N 0 160 0 400 {lab=VSS}
N 600 160 600 400 {lab=VSS}
N -1000 -100 -740 -100 {lab=EN}
N -1000 -20 -740 -20 {lab=VCNT}
N -1000 20 -740 20 {lab=IBIAS}
N -460 -60 -140 -60 {lab=KICK}
N -460 -40 -140 -40 {lab=KICK_N}
N -460 0 -140 0 {lab=NBIAS}
N -460 20 -140 20 {lab=VGN}
N -460 40 -140 40 {lab=VGP}
N 140 -20 460 -20 {lab=XA}
N 140 20 460 20 {lab=XB}
N 740 -20 1000 -20 {lab=LO_P}
N 740 20 1000 20 {lab=LO_N}
N 740 80 1000 80 {lab=CAL_CLK}
N -140 -100 -180 -100 {lab=EN}
N -140 80 -180 80 {lab=TRIM0}
N -140 100 -180 100 {lab=TRIM1}
N -140 120 -180 120 {lab=TRIM2}
N 460 -100 420 -100 {lab=EN}
N 460 -80 420 -80 {lab=CAL_EN}
C {devices/iopin.sym} -1000 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1000 -100 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -1000 -20 0 0 {name=p4 lab=VCNT}
C {devices/ipin.sym} -1000 20 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -1000 200 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -1000 230 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -1000 260 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -1000 320 0 0 {name=p9 lab=CAL_EN}
C {devices/opin.sym} 1000 -20 0 0 {name=p10 lab=LO_P}
C {devices/opin.sym} 1000 20 0 0 {name=p11 lab=LO_N}
C {devices/opin.sym} 1000 80 0 0 {name=p12 lab=CAL_CLK}
C {llapso_bias.sym} -600 0 0 0 {name=XBIAS}
C {llapso_core.sym} 0 0 0 0 {name=XCORE}
C {llapso_buffer.sym} 600 0 0 0 {name=XBUF}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} -180 80 0 0 {name=l2 lab=TRIM0}
C {devices/lab_pin.sym} -180 100 0 0 {name=l3 lab=TRIM1}
C {devices/lab_pin.sym} -180 120 0 0 {name=l4 lab=TRIM2}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l6 lab=CAL_EN}
C {devices/lab_wire.sym} -300 -60 0 0 {name=l7 lab=KICK}
C {devices/lab_wire.sym} -300 -40 0 0 {name=l8 lab=KICK_N}
C {devices/lab_wire.sym} -300 0 0 0 {name=l9 lab=NBIAS}
C {devices/lab_wire.sym} -300 20 0 0 {name=l10 lab=VGN}
C {devices/lab_wire.sym} -300 40 0 0 {name=l11 lab=VGP}
C {devices/lab_wire.sym} 300 -20 0 0 {name=l12 lab=XA}
C {devices/lab_wire.sym} 300 20 0 0 {name=l13 lab=XB}
N -720 400 -720 430 {lab=VSS}
N -720 490 -720 520 {lab=NBIAS}
C {sg13g2_pr/cap_cpara.sym} -720 460 2 0 {name=WNBIAS model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} -720 520 3 0 {name=l14 lab=NBIAS}
N -520 400 -520 430 {lab=VSS}
N -520 490 -520 520 {lab=VGN}
C {sg13g2_pr/cap_cpara.sym} -520 460 2 0 {name=WVGN model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} -520 520 3 0 {name=l15 lab=VGN}
N -320 400 -320 430 {lab=VSS}
N -320 490 -320 520 {lab=VGP}
C {sg13g2_pr/cap_cpara.sym} -320 460 2 0 {name=WVGP model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} -320 520 3 0 {name=l16 lab=VGP}
N -120 400 -120 430 {lab=VSS}
N -120 490 -120 520 {lab=XA}
C {sg13g2_pr/cap_cpara.sym} -120 460 2 0 {name=WXA model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} -120 520 3 0 {name=l17 lab=XA}
N 80 400 80 430 {lab=VSS}
N 80 490 80 520 {lab=XB}
C {sg13g2_pr/cap_cpara.sym} 80 460 2 0 {name=WXB model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 80 520 3 0 {name=l18 lab=XB}
N 280 400 280 430 {lab=VSS}
N 280 490 280 520 {lab=EN}
C {sg13g2_pr/cap_cpara.sym} 280 460 2 0 {name=WEN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 280 520 3 0 {name=l19 lab=EN}
N 480 400 480 430 {lab=VSS}
N 480 490 480 520 {lab=KICK}
C {sg13g2_pr/cap_cpara.sym} 480 460 2 0 {name=WKICK model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 480 520 3 0 {name=l20 lab=KICK}
N 680 400 680 430 {lab=VSS}
N 680 490 680 520 {lab=KICK_N}
C {sg13g2_pr/cap_cpara.sym} 680 460 2 0 {name=WKICKN model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 680 520 3 0 {name=l21 lab=KICK_N}
