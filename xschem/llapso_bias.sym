v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_bias.sym: stage bias, Vcnt transconductor and TG replica
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -140 120 -140 120 140 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=EN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VCNT dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=IBIAS dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=NBIAS dir=out}
B 5 137.5 17.5 142.5 22.5 {name=VGN dir=out}
B 5 137.5 37.5 142.5 42.5 {name=VGP dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=KICK dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=KICK_N dir=out}
T {VDD} -12 -136 0 0 0.2 0.2 {}
T {VSS} -12 120 0 0 0.2 0.2 {}
T {EN} -115 -106 0 0 0.2 0.2 {}
T {VCNT} -115 -26 0 0 0.2 0.2 {}
T {IBIAS} -115 14 0 0 0.2 0.2 {}
T {KICK} 115 -66 0 1 0.2 0.2 {}
T {KICK_N} 115 -46 0 1 0.2 0.2 {}
T {NBIAS} 115 -6 0 1 0.2 0.2 {}
T {VGN} 115 14 0 1 0.2 0.2 {}
T {VGP} 115 34 0 1 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} 10 -160 0 0 0.2 0.2 {}
