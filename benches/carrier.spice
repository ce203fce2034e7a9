llapso carrier: code 4, Vcnt 0.6 V, EN rising at 5 ns
* ----------------------------------------------------------------------------
* carrier.spice: start-up, frequency, swing, duty, phase and current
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
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(xdut.xcore.ina) v(xdut.xcore.inb) v(xdut.xa) v(xdut.xb) v(xdut.nbias) v(xdut.kick)
tran 10p 130n 0 10p
write carrier.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(xdut.xcore.ina) v(xdut.xcore.inb) v(xdut.xa) v(xdut.xb) v(xdut.nbias) v(xdut.kick)
.endc
.end
