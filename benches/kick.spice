llapso kick: bias-ready detector settled after EN, code 7, Vcnt 0.3 V
* ----------------------------------------------------------------------------
* kick.spice: kick and TG-off drives released after EN
* ----------------------------------------------------------------------------
.include build/spice/llapso.spice
.include benches/mixer_load.spice
.include benches/fixture.spice

* least bias current against the detector's pull-up
ven     en_edge 0 pwl(0 0 5n 0 5.1n {vdd})
vref    ref_on 0 1
vvcnt   vcnt_set 0 0.3
vtrim0  trim0_set 0 {vdd}
vtrim1  trim1_set 0 {vdd}
vtrim2  trim2_set 0 {vdd}

.options method=gear reltol=1e-4
.control
tran 20p 40n 0 20p
meas tran kick_avg avg v(xdut.kick) from=30n to=40n
meas tran kick_n_avg avg v(xdut.kick_n) from=30n to=40n
meas tran vdd_avg avg v(vdd) from=30n to=40n
let release = max(abs(kick_avg), abs(vdd_avg - kick_n_avg))
echo "release_v = $&release"
.endc
.end
