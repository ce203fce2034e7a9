v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* llapso_stage.sym: gain stage with R, C and trim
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
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
L 4 -40 -140 -40 -120 {}
L 4 40 -140 40 -120 {}
L 4 -40 120 -40 140 {}
L 4 40 120 40 140 {}
L 4 60 120 60 140 {}
L 4 80 120 80 140 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDD dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=VDDC dir=inout}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=NBIAS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VGN dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VGP dir=in}
B 5 37.5 137.5 42.5 142.5 {name=TRIM0 dir=in}
B 5 57.5 137.5 62.5 142.5 {name=TRIM1 dir=in}
B 5 77.5 137.5 82.5 142.5 {name=TRIM2 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IN dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=out}
B 5 117.5 37.5 122.5 42.5 {name=NEXT dir=out}
T {VDD} -46 -115 0 0 0.2 0.2 {}
T {VDDC} 28 -115 0 0 0.2 0.2 {}
T {VSS} -34 115 3 0 0.2 0.2 {}
T {TRIM0} 46 115 3 0 0.2 0.2 {}
T {TRIM1} 66 115 3 0 0.2 0.2 {}
T {TRIM2} 86 115 3 0 0.2 0.2 {}
T {NBIAS} -95 14 0 0 0.2 0.2 {}
T {VGN} -95 34 0 0 0.2 0.2 {}
T {VGP} -95 54 0 0 0.2 0.2 {}
T {IN} -95 -46 0 0 0.2 0.2 {}
T {OUT} 95 -46 0 1 0.2 0.2 {}
T {NEXT} 95 34 0 1 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 0 -160 0 0 0.2 0.2 {}
