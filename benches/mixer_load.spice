* ----------------------------------------------------------------------------
* mixer_load.spice: double-balanced passive mixer loading LO_P and LO_N
* ----------------------------------------------------------------------------
.subckt mixer_load LO_P LO_N VSS

* switch quad
XSP1 rf_p LO_P if_p VSS sg13_lv_nmos w=10u l=0.13u ng=5
XSP2 rf_n LO_P if_n VSS sg13_lv_nmos w=10u l=0.13u ng=5
XSN1 rf_p LO_N if_n VSS sg13_lv_nmos w=10u l=0.13u ng=5
XSN2 rf_n LO_N if_p VSS sg13_lv_nmos w=10u l=0.13u ng=5

* RF ports, 50 Ohm through 2 pF, no signal
CRFP rf_p rf_src_p 2p
CRFN rf_n rf_src_n 2p
RRFP rf_src_p VSS 50
RRFN rf_src_n VSS 50

* IF loads
RIFP if_p VSS 1k
CIFP if_p VSS 1p
RIFN if_n VSS 1k
CIFN if_n VSS 1p

* LO wiring
XWP LO_P VSS cparasitic c=20f
XWN LO_N VSS cparasitic c=20f
.ends mixer_load
