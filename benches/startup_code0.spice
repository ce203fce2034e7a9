llapso startup_code0: code 0, Vcnt 0.3 V, EN rising at 5 ns
* ----------------------------------------------------------------------------
* startup_code0.spice: start-up where the loop gain is least
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* settings
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 0.3
vtrim0  trim0_set 0 0
vtrim1  trim1_set 0 0
vtrim2  trim2_set 0 0

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
tran 10p 130n 0 10p
write startup_code0.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
.endc
.end
