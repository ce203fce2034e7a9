* ----------------------------------------------------------------------------
* llapso_trim.cir: 3-bit binary capacitor bank beside C
* ----------------------------------------------------------------------------
.subckt llapso_trim VDD VSS TRIM0 TRIM1 TRIM2 A B
* bit complements
XMI0N T0N TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum
XMI0P T0N TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; static, minimum
XMI1N T1N TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum
XMI1P T1N TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; static, minimum
XMI2N T2N TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum
XMI2P T2N TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; static, minimum

* bit 0, one unit
XC0 B M0 cap_cmim w=3.7u l=3.7u ; unit, about 20 fF, 0.37 of C, so code 7 reaches below the band at ff
XS0N M0 TRIM0 A VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small, its junctions load OUT at every code; weak on at ss, where the band edges use no unit
XS0P M0 T0N A VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; pairs the NMOS near mid-rail

* bit 1, two units
XC1 B M1 cap_cmim w=3.7u l=7.4u ; two units
XS1N M1 TRIM1 A VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; scaled with the capacitor
XS1P M1 T1N A VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ; scaled with the capacitor

* bit 2, four units
XC2 B M2 cap_cmim w=7.4u l=7.4u ; four units
XS2N M2 TRIM2 A VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ; scaled with the capacitor
XS2P M2 T2N A VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ; scaled with the capacitor
.ends llapso_trim
