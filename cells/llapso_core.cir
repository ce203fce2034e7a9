* ----------------------------------------------------------------------------
* llapso_core.cir: two-stage phase-shift loop with enable
* ----------------------------------------------------------------------------
.subckt llapso_core VDD VSS EN NBIAS VGN VGP TRIM0 TRIM1 TRIM2 XA XB
* enable complement
XMSN SLEEP EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the header and kick gates
XMSP SLEEP EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the header and kick gates

* header
XMH VDDC SLEEP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 ; low drop at the stage current

* stages
XSTA VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 INA XA INB llapso_stage ; stage A
XSTB VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 INB XB INA llapso_stage ; stage B

* kick switches
XMKA XA SLEEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; holds XA at VSS in sleep
XMKB XB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; holds XB at VDD in sleep

* mirror-image dummies
XMDA XA VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; copies the load of the XB kick on XA
XMDB XB VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; copies the load of the XA kick on XB

* wiring
XWVDDC VDDC VSS cparasitic c=5f ; header to both stages
.ends llapso_core
