* ----------------------------------------------------------------------------
* llapso.cir: top level of the local oscillator
* ----------------------------------------------------------------------------
.subckt llapso VDD VSS EN VCNT IBIAS TRIM0 TRIM1 TRIM2 CAL_EN LO_P LO_N CAL_CLK
* bias and tuning
XBIAS VDD VSS EN VCNT IBIAS NBIAS VGN VGP KICK KICK_N llapso_bias ; stage bias and transmission-gate drive
* oscillator core
XCORE VDD VSS EN KICK KICK_N NBIAS VGN VGP TRIM0 TRIM1 TRIM2 XA XB llapso_core ; two-stage phase-shift loop
* output buffer
XBUF VDD VSS EN CAL_EN XA XB LO_P LO_N CAL_CLK llapso_buffer ; drives the mixer gates
* wire loads between blocks
XWNBIAS NBIAS VSS cparasitic c=8f ; about 40 um of Metal2 from bias to both stages
XWVGN VGN VSS cparasitic c=6f ; about 30 um of Metal2 to both transmission gates
XWVGP VGP VSS cparasitic c=6f ; routed beside VGN
XWXA XA VSS cparasitic c=4f ; core to buffer, mirrored on XB
XWXB XB VSS cparasitic c=4f ; core to buffer, mirrored on XA
XWEN EN VSS cparasitic c=10f ; enable runs to all three blocks
XWKICK KICK VSS cparasitic c=6f ; bias to core, beside NBIAS
XWKICKN KICK_N VSS cparasitic c=6f ; bias to core, beside NBIAS
.ends llapso
