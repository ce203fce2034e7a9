v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_buffer.sym: carrier buffer and mixer drivers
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
L 4 -140 -80 -120 -80 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 80 140 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=EN dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CAL_EN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=XA dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=XB dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=LO_P dir=out}
B 5 137.5 17.5 142.5 22.5 {name=LO_N dir=out}
B 5 137.5 77.5 142.5 82.5 {name=CAL_CLK dir=out}
T {VDD} -12 -136 0 0 0.2 0.2 {}
T {VSS} -12 120 0 0 0.2 0.2 {}
T {EN} -115 -106 0 0 0.2 0.2 {}
T {CAL_EN} -115 -86 0 0 0.2 0.2 {}
T {XA} -115 -26 0 0 0.2 0.2 {}
T {XB} -115 14 0 0 0.2 0.2 {}
T {LO_P} 115 -26 0 1 0.2 0.2 {}
T {LO_N} 115 14 0 1 0.2 0.2 {}
T {CAL_CLK} 115 74 0 1 0.2 0.2 {}
T {@symname} -50 -50 0 0 0.3 0.3 {}
T {@name} 10 -160 0 0 0.2 0.2 {}
