llapso powerdown: EN low, code 7, Vcnt 0.9 V
* ----------------------------------------------------------------------------
* powerdown.spice: supply current in sleep
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* settings, with the receiver's reference asleep too
ven     en_edge 0 0
vref    ref_on 0 0
vvcnt   vcnt_set 0 0.9
vtrim0  trim0_set 0 {vdd}
vtrim1  trim1_set 0 {vdd}
vtrim2  trim2_set 0 {vdd}

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
tran 50p 100n 0 1n
write powerdown.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
.endc
.end
