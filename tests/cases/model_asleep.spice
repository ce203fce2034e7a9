model_asleep: the llapso Verilog-A model asleep for 1 us, then enabled, at a 1 ns step
* ----------------------------------------------------------------------------
* model_asleep.spice: Verilog-A model through a sleep at a 1 ns step
* ----------------------------------------------------------------------------
* Runs in a folder that holds llapso_model.spice and llapso_vco.osdi.

* law near the typical corner's fit, with a knee
.param f_low_code0_mhz  = 1207.1  f_high_code0_mhz = 1619.2
.param f_low_code2_mhz  = 891.9   f_high_code2_mhz = 1200.9
.param f_low_code5_mhz  = 693.6   f_high_code5_mhz = 867.5
.param f_low_code7_mhz  = 614.5   f_high_code7_mhz = 747.1
.param bow              = -0.27   knee             = -0.15
.param swing_v          = 1.26    level_v          = 0.6
.param tau_ns           = 3.0
.include llapso_model.spice

* settings: code 4 at 0.6 V, EN low to 1 us
vdd    vdd    0 1.2
ven    en     0 pwl(0 0 1u 0 1.0001u 1.2)
vvcnt  vcnt   0 0.6
vtrim0 trim0  0 0
vtrim1 trim1  0 0
vtrim2 trim2  0 1.2
vcalen cal_en 0 0
rbias  ibias  0 100k

xdut   vdd 0 en vcnt ibias trim0 trim1 trim2 cal_en lo_p lo_n cal_clk llapso
rlop   lo_p    0 10k
rlon   lo_n    0 10k
rclk   cal_clk 0 10k

.control
set num_threads=1
pre_osdi llapso_vco.osdi
set filetype=binary
tran 1n 1.1u
write model_asleep.raw v(en) v(lo_p) v(lo_n)
.endc

.end
