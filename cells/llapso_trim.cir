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
XC0 B M0 cap_cmim w=2.62u l=2.62u ; unit, about 10 fF, a fifth of C with its parasitics
XS0N M0 TRIM0 A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; about 5 kOhm on at the trip point at tt, 23 kOhm at ss_cold, little overdrive there
XS0P M0 T0N A VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; pairs the NMOS near mid-rail

* bit 1, two units
XC1 B M1 cap_cmim w=2.62u l=5.24u ; two units
XS1N M1 TRIM1 A VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; scaled with the capacitor
XS1P M1 T1N A VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; scaled with the capacitor

* bit 2, four units
XC2 B M2 cap_cmim w=5.24u l=5.24u ; four units
XS2N M2 TRIM2 A VSS sg13_lv_nmos w=4u l=0.13u ng=4 ; scaled with the capacitor
XS2P M2 T2N A VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; scaled with the capacitor

* wiring
XWM0 M0 VSS cparasitic c=0.5f ; switch to plate, estimate
XWM1 M1 VSS cparasitic c=0.5f ; switch to plate, estimate
XWM2 M2 VSS cparasitic c=0.5f ; switch to plate, estimate
.ends llapso_trim
