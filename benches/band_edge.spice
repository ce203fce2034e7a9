llapso band_edge: corner's band-edge setting, EN rising at 5 ns
* ----------------------------------------------------------------------------
* band_edge.spice: frequency, phase and duty at the band edges
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* A slow corner must reach the top of the band with code 0 at 0.9 V, a fast
* corner its bottom with code 7 at 0.3 V; the supply picks the setting.
.param fast = {vdd > 1.25}
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 {0.9 - 0.6 * fast}
vtrim0  trim0_set 0 {fast * vdd}
vtrim1  trim1_set 0 {fast * vdd}
vtrim2  trim2_set 0 {fast * vdd}

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
tran 10p 85n 0 10p
write band_edge.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
.endc
.end
