llapso_core sleep: supply current of the drawn core with EN low
* ----------------------------------------------------------------------------
* core_sleep.spice: core supply current in sleep
* ----------------------------------------------------------------------------

* sleep state: kick held, TGs and bias off, code 4, each input through 1 kOhm
vsup    vdd 0 {vdd}
vss     vss 0 0
ven     en_src 0 0
vkick   kick_src 0 {vdd}
vkickn  kick_n_src 0 0
vnbias  nbias_src 0 0
vvgn    vgn_src 0 0
vvgp    vgp_src 0 {vdd}
vtrim0  trim0_src 0 0
vtrim1  trim1_src 0 0
vtrim2  trim2_src 0 {vdd}
ren     en_src en 1k
rkick   kick_src kick 1k
rkickn  kick_n_src kick_n 1k
rnbias  nbias_src nbias 1k
rvgn    vgn_src vgn 1k
rvgp    vgp_src vgp 1k
rtrim0  trim0_src trim0 1k
rtrim1  trim1_src trim1 1k
rtrim2  trim2_src trim2 1k

xcore vdd vss en kick kick_n nbias vgn vgp trim0 trim1 trim2 xa xb llapso_core

* A transient, not an operating point, so no node is left at a solution
* that the circuit never reaches from power-up.
.options method=gear reltol=1e-4
.control
tran 50p 60n 0 1n
meas tran idd_avg avg i(vsup) from=30n to=60n
let idd_na = -idd_avg * 1e9
echo "idd_sleep_na = $&idd_na"
.endc
.end
