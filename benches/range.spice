llapso range: code 7 and code 0, each at Vcnt 0.3 and 0.9 V
* ----------------------------------------------------------------------------
* range.spice: lowest and highest frequency of the trim and tuning span
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* Four segments: 7 at 0.9 V, 0 at 0.9 V, 0 at 0.3 V, 7 at 0.3 V, timed as
* in the overlap deck
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 pwl(0 0.9 100n 0.9 100.1n 0.3)
vtrim0  trim0_set 0 pwl(0 {vdd} 65n {vdd} 65.1n 0 160n 0 160.1n {vdd})
vtrim1  trim1_set 0 pwl(0 {vdd} 65n {vdd} 65.1n 0 160n 0 160.1n {vdd})
vtrim2  trim2_set 0 pwl(0 {vdd} 65n {vdd} 65.1n 0 160n 0 160.1n {vdd})

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(vcnt_set) v(trim0_set) v(trim1_set) v(trim2_set)
tran 10p 195n 0 10p
write range.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(vcnt_set) v(trim0_set) v(trim1_set) v(trim2_set)
.endc
.end
