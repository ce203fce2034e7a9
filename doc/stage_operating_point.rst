.. ----------------------------------------------------------------------------
.. stage_operating_point.rst: stage bias, gm R and loop gain by corner
.. ----------------------------------------------------------------------------

===================================
llapso stage operating point notes
===================================

1. Stage
========

Each gain stage is a CMOS inverter whose PMOS gate takes the stage input
directly and whose NMOS gate takes it through a 24 fF coupling capacitor.
The NMOS gate is biased from NBIAS through 55 kOhm of rhigh, so the NMOS
is a 1:1 mirror of the bias diode and sets the stage current. The PMOS
and the transmission gate R self-bias the output at the level where the
PMOS carries that current. Only the NMOS is stacked under the inverter's
output, so the current follows IBIAS and Vcnt at every corner, not the
thresholds.

The figures below come from benches/stage_op.spice, at the DC operating
point with EN high and from an AC run of the loop broken at stage A's
input with its load copied (codes 0 and 7). The drawn core cannot be cut,
so the broken loop runs on copies of the stage that carry the extracted
core's wiring capacitance, read from its netlist at each corner, with the
couplings between the copies and the top level's wire loads on XA and XB.
They are made by ``make stage-op``, which writes the table that follows.

.. include:: stage_operating_point.table

2. Findings against the plan's budget
=====================================

The starving NMOS keeps 0.25 V or more of VDS - VDSAT at Vcnt 0.3 V at
every corner, but only 0.10 V at 0.9 V at ss_cold and ss_hot, where the
stage current is 140 uA and the trip point falls to 0.28 V (R2). The bias
current ratio I(0.9 V)/I(0.3 V) is 2.22 to 3.17 (R4).

The transmission-gate drive from the replica (VGN and VGP in the table)
sits within 0.07 V of the rails at tt and ss, because the replica diode on
top of the replica's trip point needs more than the supply there. It
regulates only at ff, where VGP rises to 0.24 V and raises R over its
value with the gates at the rails. The TG is therefore sized for the
frequency at tt with its gates at the rails, and R runs from 4.0 kOhm
(ss_cold, 0.9 V) to 10.0 kOhm (ff_hot, 0.3 V). gm R runs from 10.9 to
23.2 (R1, L4).

The start-up loop gain is 1.16 to 2.10 at code 0 and 1.21 to 3.25 at
code 7. It is least at Vcnt 0.9 V at ss, where the NMOS headroom is
least, and most at ff_hot, the only corner where it is 2 or more at every
code and Vcnt (L2). The target of 2 is missed at tt, ss_cold, ss_hot and
ff_cold (1.84 at code 0 and 0.9 V), and the loop_gain row is listed as out
of reach (failure log, items 11 and 13). Every code still
starts at every corner, and the carrier settles within 34 ns (carrier,
carrier_inband, restart and startup_code0 rows).

The oscillation runs above the small-signal start frequency, where the
plan expected it to settle well below the frequency of equation (3) (R10).
At tt and Vcnt 0.3 V, the broken loop passes a whole turn at 895 MHz at
code 0 and 503 MHz at code 7, while the range bench oscillates at 1211 and
616 MHz there on the extracted core (signoff run). The likely cause is the large swing,
which drives both inverter devices far past their bias point and raises
their average transconductance. Sizes were therefore set from transient
runs only.

The trim switches have little overdrive at the trip point at ss, where
the bit 0 switch reads 11 to 34 kOhm at code 7 against 6 to 7 kOhm at ff.
At ss a unit therefore adds less than its full capacitance, which narrows
the trim steps there. Every overlap at ss is still 39.5 MHz or more, and
each pair's step is at most 0.75 of its Vcnt span (overlap bench, signoff
run).
