* ----------------------------------------------------------------------------
* llapso_buffer.cir: carrier buffer and mixer drivers
* ----------------------------------------------------------------------------
.subckt llapso_buffer VDD VSS EN CAL_EN XA XB LO_P LO_N CAL_CLK
* enable complement
XMSN SLEEP EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load, static
XMSP SLEEP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; light load, static

* coupling capacitors
XCCA XA IA cap_cmim w=4u l=4u ; about 24 fF, several times the input gate, so little swing is lost
XCCB XB IB cap_cmim w=4u l=4u ; mirror of A

* self-biased input, side A
XM1NA O1A IA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, it idles at its trip point
XM1PA O1A IA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS for a mid-rail trip
XMFNA IA EN O1A VSS sg13_lv_nmos w=0.15u l=2u ng=1 ; minimum W and long L, a high feedback R that self-biases the input
XMFPA IA SLEEP O1A VDD sg13_lv_pmos w=0.15u l=2u ng=1 ; minimum W and long L, a high feedback R that self-biases the input
XMCA IA SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds IA at VSS in sleep, as XA
XMDA IA VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; off copy of the B clamp

* self-biased input, side B
XM1NB O1B IB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, it idles at its trip point
XM1PB O1B IB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the NMOS for a mid-rail trip
XMFNB IB EN O1B VSS sg13_lv_nmos w=0.15u l=2u ng=1 ; minimum W and long L, a high feedback R that self-biases the input
XMFPB IB SLEEP O1B VDD sg13_lv_pmos w=0.15u l=2u ng=1 ; minimum W and long L, a high feedback R that self-biases the input
XMCB IB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; holds IB at VDD in sleep, as XB
XMDB IB VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; off copy of the A clamp

* second inverters
XM2NA O2A O1A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; squares the edges
XM2PA O2A O1A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; squares the edges
XM2NB O2B O1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; squares the edges
XM2PB O2B O1B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; squares the edges

* cross-coupled pair
XMXNA O2B O2A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the second inverter, pulls the edges into antiphase
XMXPA O2B O2A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; half the second inverter, pulls the edges into antiphase
XMXNB O2A O2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; half the second inverter, pulls the edges into antiphase
XMXPB O2A O2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; half the second inverter, pulls the edges into antiphase

* pre-drivers, NAND with EN so the outputs are low in sleep
XM3NA O3A O2A N3A VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; series pair, twice the inverter width
XM3EA N3A EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; series pair, twice the inverter width
XM3PA O3A O2A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; quarter of the driver
XM3QA O3A EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; static in operation
XM3NB O3B O2B N3B VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; series pair, twice the inverter width
XM3EB N3B EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; series pair, twice the inverter width
XM3PB O3B O2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; quarter of the driver
XM3QB O3B EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; static in operation

* mixer drivers
XM4NA LO_P O3A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; drives about 60 fF of mixer gates and wire, 45 ps edges at tt
XM4PA LO_P O3A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; twice the NMOS for equal edges
XM4NB LO_N O3B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; drives about 60 fF of mixer gates and wire, 45 ps edges at tt
XM4PB LO_N O3B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; twice the NMOS for equal edges

* CAL_CLK tap on A, gated by CAL_EN
XM5NA C5 O2A N5A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; light counter load
XM5EA N5A CAL_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; light counter load
XM5PA C5 O2A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; light counter load
XM5QA C5 CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; light counter load
XM6N CAL_CLK C5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one counter input
XM6P CAL_CLK C5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; drives one counter input

* tap dummy on B, switched with the tap
XM5NB D5 O2B N5B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; copies the tap load on O2B
XM5EB N5B CAL_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; follows CAL_EN, so O2B sees the load that O2A sees
XM5PB D5 O2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; copies the tap load on O2B
XM5QB D5 CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; follows CAL_EN; D5 stays unloaded

* wiring
XWO3A O3A VSS cparasitic c=3f ; pre-driver to driver
XWO3B O3B VSS cparasitic c=3f ; mirror of A
.ends llapso_buffer
