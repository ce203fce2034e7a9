llapso restart: burst, sleep, second burst
* ----------------------------------------------------------------------------
* restart.spice: sleep current after a burst, and a second start
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* EN high 5 to 85 ns and from 185 ns; the reference is back 20 ns earlier
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd} 85n {vdd} 85.1n 0 185n 0 185.1n {vdd})
vref    ref_on 0 pwl(0 1 85n 1 85.1n 0 165n 0 165.1n 1)
vvcnt   vcnt_set 0 0.6
vtrim0  trim0_set 0 0
vtrim1  trim1_set 0 0
vtrim2  trim2_set 0 {vdd}

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
tran 10p 330n 0 10p
write restart.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup)
.endc
.end
