* ----------------------------------------------------------------------------
* llapso_stage.cir: current-starved gain stage with R and C
* ----------------------------------------------------------------------------
.subckt llapso_stage VDD VDDC VSS NBIAS VGN VGP TRIM0 TRIM1 TRIM2 IN OUT NEXT
* inverter, NMOS gate biased apart
XMP OUT IN VDDC VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; twice the NMOS for mobility, self-biased through R
XMN OUT GN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; starving device, a 4:1 mirror of the bias diode, saturated at 1.08 V
XCN IN GN cap_cmim w=4u l=4u ; about 24 fF, three times the NMOS gate, passes the swing
XRB GN NBIAS VSS rhigh w=0.5u l=20u b=0 ; about 55 kOhm, bias pole near 100 MHz, settles in 2 ns

* transmission-gate R
XRN IN VGN OUT VSS sg13_lv_nmos w=0.665u l=0.25u ng=1 ; L 0.25 um keeps its channel capacitance small; W sets R at ss and tt, where the gates sit at the rails, and centres code 4
XRP IN VGP OUT VDD sg13_lv_pmos w=1.33u l=0.25u ng=1 ; twice the NMOS

* series C and trim
XC OUT NEXT cap_cmim w=6.1u l=6.1u ; about 56 fF, twice the stage input load, for a start-up loop gain near 2 at code 0
XTRIM VDD VSS TRIM0 TRIM1 TRIM2 OUT NEXT llapso_trim ; coarse code on C
.ends llapso_stage
