llapso carrier_calen: in-band setting with CAL_EN high, EN rising at 5 ns
* ----------------------------------------------------------------------------
* carrier_calen.spice: in-band carrier rows during calibration
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* in-band setting of each corner, picked out by supply and temperature
*   corner    code  Vcnt
*   tt        4     0.60 V
*   ss_cold   2     0.615 V
*   ss_hot    1     0.557 V
*   ff_cold   7     0.432 V
*   ff_hot    6     0.502 V
.param slow = {vdd < 1.15}
.param fast = {vdd > 1.25}
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
bvcnt   vcnt_set 0 v = {slow} * (temper > 35 ? 0.557 : 0.615) + {fast} * (temper > 35 ? 0.502 : 0.432) + (1 - {slow} - {fast}) * 0.6
btrim0  trim0_set 0 v = ({slow} * (temper > 35 ? 1 : 0) + {fast} * (temper > 35 ? 0 : 1)) * {vdd}
btrim1  trim1_set 0 v = ({slow} * (temper > 35 ? 0 : 1) + {fast}) * {vdd}
btrim2  trim2_set 0 v = (1 - {slow}) * {vdd}

.options method=gear reltol=1e-4
.control
alterparam cal_on = 1
reset
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(cal_en)
tran 10p 100n 0 10p
write carrier_calen.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
meas tran cal_en_v avg v(cal_en) from=60n to=100n
.endc
.end
