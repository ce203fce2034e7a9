v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_trim.sym: 3-bit binary capacitor trim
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
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=TRIM0 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=TRIM1 dir=in}
B 5 77.5 17.5 82.5 22.5 {name=TRIM2 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=A dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=B dir=inout}
T {VDD} 55 -46 0 1 0.18 0.18 {}
T {TRIM0} 55 -26 0 1 0.18 0.18 {}
T {TRIM1} 55 -6 0 1 0.18 0.18 {}
T {TRIM2} 55 14 0 1 0.18 0.18 {}
T {VSS} 55 34 0 1 0.18 0.18 {}
T {A} -4 -56 0 0 0.18 0.18 {}
T {B} -4 42 0 0 0.18 0.18 {}
T {trim} -52 -10 0 0 0.25 0.25 {}
T {@name} -52 -52 0 0 0.2 0.2 {}
