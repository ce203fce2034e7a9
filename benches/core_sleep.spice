llapso_core sleep: supply current of the drawn core with EN low
* ----------------------------------------------------------------------------
* core_sleep.spice: core supply current in sleep
* ----------------------------------------------------------------------------

* sleep state: kick held, TGs and bias off, code 4
vsup    vdd 0 {vdd}
vss     vss 0 0
ven     en 0 0
vkick   kick 0 {vdd}
vkickn  kick_n 0 0
vnbias  nbias 0 0
vvgn    vgn 0 0
vvgp    vgp 0 {vdd}
vtrim0  trim0 0 0
vtrim1  trim1 0 0
vtrim2  trim2 0 {vdd}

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
