llapso short_sleep: bursts after sleeps of 2 and 5 ns
* ----------------------------------------------------------------------------
* short_sleep.spice: restarts after 2 and 5 ns of sleep
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* EN high 5 to 85 ns, 87 to 217 ns and from 222 ns; the reference stays on.
* Each burst after a sleep lasts 130 ns, so a settling time up to 110 ns
* still leaves the final 20 ns that the settling measure needs.
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd} 85n {vdd} 85.1n 0 87n 0 87.1n {vdd}
+                     217n {vdd} 217.1n 0 222n 0 222.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 0.6
vtrim0  trim0_set 0 0
vtrim1  trim1_set 0 0
vtrim2  trim2_set 0 {vdd}

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) v(xdut.xbuf.ia) v(xdut.xbuf.ib)
tran 10p 352n 0 10p
write short_sleep.raw v(en) v(lo_p) v(lo_n) v(vdd) v(xdut.xbuf.ia) v(xdut.xbuf.ib)
.endc
.end
