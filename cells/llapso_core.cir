* ----------------------------------------------------------------------------
* llapso_core.cir: two-stage phase-shift loop with enable
* ----------------------------------------------------------------------------
.subckt llapso_core VDD VSS EN KICK KICK_N NBIAS VGN VGP TRIM0 TRIM1 TRIM2 XA XB
* enable complement
XMSN SLEEP EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the header
XMSP SLEEP EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the header

* header
XMH VDDC SLEEP VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 ; low drop at the stage current

* stages
XSTA VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 INA XA INB llapso_stage ; stage A
XSTB VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 INB XB INA llapso_stage ; stage B

* kick switches, released once NBIAS is up
XMKA XA KICK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; holds XA at VSS
XMKB XB KICK_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; holds XB at VDD
XMKIA INA KICK_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds INA at VDD, opposite XA, so the C of stage B starts at 0 V
XMKIB INB KICK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds INB at VSS, opposite XB, so the C of stage A starts at 0 V

* mirror-image dummies
XMDA XA VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; copies the XB kick
XMDB XB VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; copies the XA kick
XMDIA INA VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; copies the INB clamp
XMDIB INB VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; copies the INA clamp
.ends llapso_core
