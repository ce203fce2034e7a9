llapso tempco: code 4, Vcnt 0.6 V, at 0 C and at 70 C
* ----------------------------------------------------------------------------
* tempco.spice: frequency drift over the temperature range
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* settings
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 0.6
vtrim0  trim0_set 0 0
vtrim1  trim1_set 0 0
vtrim2  trim2_set 0 {vdd}

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
set appendwrite
option temp=0
tran 10p 100n 0 10p
write tempco.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
option temp=70
tran 10p 100n 0 10p
write tempco.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
.endc
.end
