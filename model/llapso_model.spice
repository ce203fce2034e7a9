* ----------------------------------------------------------------------------
* llapso_model.spice: llapso as its Verilog-A phase model
* ----------------------------------------------------------------------------
* A deck that includes this file loads build/model/llapso_vco.osdi with
* pre_osdi and sets one .param for each key of the fit (llapso/model.py).

.model llapso_vco_fit llapso_vco
+ f_low_code0_mhz={f_low_code0_mhz} f_low_code2_mhz={f_low_code2_mhz}
+ f_low_code5_mhz={f_low_code5_mhz} f_low_code7_mhz={f_low_code7_mhz}
+ f_high_code0_mhz={f_high_code0_mhz} f_high_code2_mhz={f_high_code2_mhz}
+ f_high_code5_mhz={f_high_code5_mhz} f_high_code7_mhz={f_high_code7_mhz}
+ bow={bow} knee={knee}
+ swing_v={swing_v} level_v={level_v} tau_ns={tau_ns}

.subckt llapso VDD VSS EN VCNT IBIAS TRIM0 TRIM1 TRIM2 CAL_EN LO_P LO_N CAL_CLK
NVCO VDD VSS EN VCNT IBIAS TRIM0 TRIM1 TRIM2 CAL_EN LO_P LO_N CAL_CLK llapso_vco_fit
.ends llapso
