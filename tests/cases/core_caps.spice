* extracted core for the capacitor reader: every loop node, one coupling
* of each kind, a continuation line, and a cell that must be ignored
.subckt llapso_other ina VSS
Cw0 ina VSS 9e-15
.ends llapso_other
.subckt llapso_core VDD VSS EN KICK KICK_N NBIAS VGN VGP TRIM0 TRIM1 TRIM2 XA XB
X0 XA KICK VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 inb xsta_xtrim_m2 cap_cmim l=7.4u w=7.4u
Cw0 ina VSS 3e-15
Cw1 VDD ina 2e-15
Cw2 ina inb 0.4e-15
Cw3 XA ina 0.43f
Cw4 XB ina 0.9e-15
Cw5 ina xstb_gn 0.08fF
Cw6 inb VSS 4e-15
Cw7 XA VSS 5e-15
Cw8 VDD XB 6e-15
Cw9 xsta_gn VSS 2.3e-15
Cw10 xstb_gn KICK 2.2e-15
Cw11 VSS xsta_xtrim_m0 1e-15
Cw12 VSS xsta_xtrim_m1 1.4e-15
Cw13 VSS xsta_xtrim_m2 1.8e-15
Cw14 VSS xstb_xtrim_m0 1.1e-15
Cw15 VSS xstb_xtrim_m1 1.5e-15
Cw16 VSS xstb_xtrim_m2 1.9e-15
Cw17 VDD VSS 50e-15
Cw18 ina sleep 1e-15
Cw19 XA inb
+ 0.9e-15
Rfloat0 net_7 0 1e15
.ends llapso_core
