* ----------------------------------------------------------------------------
* llapso_stage.cir: current-starved gain stage with R and C
* ----------------------------------------------------------------------------
.subckt llapso_stage VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 IN OUT NEXT
* starved inverter
XMP OUT IN VDDC VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; unstarved pull-up, twice the NMOS for mobility
XMN OUT IN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; Cgs near C sets eta near 1
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8 ; only starving device, eight times the bias diode

* transmission-gate R
XRN IN VGN OUT VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ; L 0.25 um keeps its channel capacitance small, gate from the replica
XRP IN VGP OUT VDD sg13_lv_pmos w=1u l=0.25u ng=1 ; same L as the NMOS, gate from the replica

* series C and trim
XC OUT NEXT cap_cmim w=5.7u l=5.7u ; about 49 fF, C well above the stage input keeps the loop gain
XTRIM VDD VSS TRIM0 TRIM1 TRIM2 OUT NEXT llapso_trim ; coarse code on C

* wiring
XWOUT OUT VSS cparasitic c=2f ; drain to capacitor plate
XWIN IN VSS cparasitic c=2f ; plate to gate
.ends llapso_stage
