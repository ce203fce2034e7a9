llapso overlap: codes pair and pair + 1, each at Vcnt 0.3 and 0.9 V
* ----------------------------------------------------------------------------
* overlap.spice: frequency overlap of one pair of adjacent trim codes
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* code bits of the pair
.param code_low  = {pair}
.param code_high = {pair + 1}
.param low0  = {floor(code_low / 1) - 2 * floor(code_low / 2)}
.param low1  = {floor(code_low / 2) - 2 * floor(code_low / 4)}
.param low2  = {floor(code_low / 4) - 2 * floor(code_low / 8)}
.param high0 = {floor(code_high / 1) - 2 * floor(code_high / 2)}
.param high1 = {floor(code_high / 2) - 2 * floor(code_high / 4)}
.param high2 = {floor(code_high / 4) - 2 * floor(code_high / 8)}

* Four segments: low at 0.9 V, high at 0.9 V, high at 0.3 V, low at 0.3 V.
* Starting at 0.9 V and stepping VCNT once keeps the record short. At
* ss_cold a setting settles within 0.05 % in 50 ns from EN, 45 ns after the
* VCNT step and 25 ns after a code step, before its 15 ns reading window.
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 pwl(0 0.9 100n 0.9 100.1n 0.3)
vtrim0  trim0_set 0 pwl(0 {low0 * vdd} 65n {low0 * vdd} 65.1n {high0 * vdd} 160n {high0 * vdd} 160.1n {low0 * vdd})
vtrim1  trim1_set 0 pwl(0 {low1 * vdd} 65n {low1 * vdd} 65.1n {high1 * vdd} 160n {high1 * vdd} 160.1n {low1 * vdd})
vtrim2  trim2_set 0 pwl(0 {low2 * vdd} 65n {low2 * vdd} 65.1n {high2 * vdd} 160n {high2 * vdd} 160.1n {low2 * vdd})

.options method=gear reltol=1e-4
.control
save v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(vcnt_set) v(trim0_set) v(trim1_set) v(trim2_set)
tran 10p 195n 0 10p
write overlap.raw v(en) v(lo_p) v(lo_n) v(vdd) i(vsup) v(vcnt_set) v(trim0_set) v(trim1_set) v(trim2_set)
.endc
.end
