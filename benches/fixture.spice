* ----------------------------------------------------------------------------
* fixture.spice: sources, loads and the llapso instance of every bench
* ----------------------------------------------------------------------------
* A bench that includes this file defines the setting nodes en_edge,
* vcnt_set, trim0_set, trim1_set, trim2_set and ref_on (80 uA reference
* enable, in volts of 0 or 1).

* supply, 0.5 Ohm and 100 pF
vsup    vsup_src 0 {vdd}
rsup    vsup_src vdd 0.5
cdecap  vdd 0 100p

* logic supply of the bench's own gates, not counted in idd
vlogic  vlogic 0 {vdd}

* enable through a kit buffer
xenbuf  en en_edge vlogic 0 sg13g2_buf_2
xeninv  en_n en vlogic 0 sg13g2_inv_2

* IBIAS: 80 uA reference mirrored from VDD, output switched by EN
bref    ref_d 0 i = 80u * v(ref_on)
xmref   ref_d ref_d vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xmout   ibias_m ref_d vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xmsw    ibias en_n ibias_m vdd sg13_lv_pmos w=8u l=0.13u ng=4
xwibias ibias 0 cparasitic c=30f

* tuning and trim, through their source resistances
rvcnt   vcnt_set vcnt 10k
rtrim0  trim0_set trim0 1k
rtrim1  trim1_set trim1 1k
rtrim2  trim2_set trim2 1k
* CAL_EN stays low unless a bench raises cal_on with alterparam
.param cal_on = 0
vcalen  calen_set 0 {cal_on * vdd}
rcalen  calen_set cal_en 1k

* device under test
xdut    vdd 0 en vcnt ibias trim0 trim1 trim2 cal_en lo_p lo_n cal_clk llapso

* loads: the mixer on LO_P and LO_N, a counter input on CAL_CLK
xmixer  lo_p lo_n 0 mixer_load
xcalinv cal_clk_n cal_clk vlogic 0 sg13g2_inv_2
