* ----------------------------------------------------------------------------
* llapso_bias.cir: stage bias, Vcnt transconductor and TG replica
* ----------------------------------------------------------------------------
.subckt llapso_bias VDD VSS EN VCNT IBIAS NBIAS VGN VGP KICK KICK_N
* enable complement
XMSN SLEEP EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load, static
XMSP SLEEP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; light load, static

* IBIAS input and bias diode
XMIB IBIAS EN NBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; blocks IBIAS in sleep, with the PMOS
XMIBP IBIAS SLEEP NBIAS VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; carries IBIAS at ss, where the NMOS has no overdrive above NBIAS
XMD NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; a quarter of the stage NMOS, same L for the mirror
XMCL NBIAS SLEEP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; grounds NBIAS and the stage NMOS gates in sleep

* Vcnt transconductor
XMGM PD VCNT SRC VSS sg13_lv_nmos w=4u l=2u ng=2 ; long L, on over all of 0.3 to 0.9 V
XRDEG SRC FOOT VSS rhigh w=0.5u l=1.4u b=0 ; about 4 kOhm, sets the slope, widens the span at ss with ff_cold code 7 kept below 860 MHz
XMFT FOOT EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; opens the transconductor in sleep

* mirror adding to IBIAS
XMPD PD PD VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ; long L for a 1:1 copy
XMPO NBIAS PD VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ; adds the Vcnt current to IBIAS
XMPOFF PD EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the mirror off in sleep

* replica current
XMNR PR NBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; one copy of the bias current
XMPR PR PR VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ; folds it to VDD
XMPROFF PR EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; turns the fold off in sleep

* replica inverter at its trip point
XMRH VR SLEEP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; header copy
XMRP VMID VMID VR VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; eighth of the stage PMOS
XMRN VMID NBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; eighth of the stage NMOS

* NMOS gate drive
XMPGN VGN PR VDD VDD sg13_lv_pmos w=8u l=1u ng=4 ; twice the bias current into the diode
XMNGN VGN VGN NS VSS sg13_lv_nmos w=16u l=0.25u ng=8 ; 24 TG NMOS in parallel at twice the bias current, so R rises at ff, where loop gain is short
XMSG NS EN VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; opens the diode stack in sleep
XMGNOFF VGN KICK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; TG off until NBIAS is up

* PMOS gate drive
XMPGP VGP VGP VMID VDD sg13_lv_pmos w=32u l=0.25u ng=16 ; 24 TG PMOS in parallel, as the NMOS
XMNGP VGP NBIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; twice the bias current out of the diode
XMGPOFF VGP KICK_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; TG off until NBIAS is up

* bias-ready detector
XMKDN DETECT NBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; full copy of the bias diode, so the bias current outruns the pull-up 8 times over
XMKDP DETECT VSS VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ; 0.8 to 2.3 uA pull-up, holds the kick in sleep and while NBIAS rises
XMKIN KICK_N DETECT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores the detector's level to the rails
XMKIP KICK_N DETECT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; restores the detector's level to the rails
XMKON KICK KICK_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, minimum
XMKOP KICK KICK_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; static, minimum

* wiring
XWPD PD VSS cparasitic c=2f ; mirror gate line
.ends llapso_bias
