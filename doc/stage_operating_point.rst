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
is a 2:1 mirror of the bias diode and sets the stage current. The PMOS
and the transmission gate R self-bias the output at the level where the
PMOS carries that current. Only the NMOS is stacked under the inverter's
output, so it stays saturated at 1.08 V and the current follows IBIAS and
Vcnt at every corner, not the thresholds.

The figures below come from benches/stage_op.spice on the schematic, at
the DC operating point with EN high and from an AC run of the loop broken
at stage A's input with its load copied (codes 0 and 7). They are made by
``make stage-op``, which writes the table that follows.

.. include:: stage_operating_point.table

2. Findings against the plan's budget
=====================================

The starving NMOS keeps 0.23 V or more of VDS - VDSAT at every corner and
both Vcnt ends (R2). The bias current ratio I(0.9 V)/I(0.3 V) is 2.1 or
more at every corner, against the 1.12 the plan asked for (R4).

The transmission-gate drive from the replica (VGN and VGP in the table)
sits within about 0.1 V of the rails at ss and tt, because the replica diode on top of the replica's
trip point needs more than the supply there. It regulates only at ff,
where it raises R over its value with the gates at the rails. R therefore
spreads from about 7 kOhm (ff_cold, 0.9 V) to 21 kOhm (ss_hot, 0.3 V), and
gm R runs from 14 to 20, above the plan's 6 to 15 at ss and tt (R1).

A range run with the gates tied to the rails (a copy of the top level with
VGN at VDD and VGP at VSS, not kept) gave Vcnt spans at tt of 1.20 at
code 7 and 1.46 at code 0, against 1.18 and 1.39 with the replica. The
replica therefore adds no span at tt, and code 0 at ss_hot and 0.9 V ran
3 % faster without it (932 against 901 MHz). At ff_cold the same run did
not oscillate at code 7 and Vcnt 0.3 V, because R at the rails leaves too
little gain there, so the replica's rise in R at ff keeps that corner
running (R13).

The start-up loop gain is 1.3 to 2.7 at code 0 and 2.2 to 4.1 at code 7,
below the plan's target of 3 at code 0 and at ff (R13). Code 0 has the
least C against a stage input of about 25 fF (PMOS gate, the NMOS gate
through its coupling capacitor, the transmission gate and wiring), so the
divider at the next input takes most of the gain. Every code still starts
at every corner, and the carrier settles within 37 ns (carrier,
carrier_inband and overlap benches).

The oscillation runs above the small-signal start frequency, where the
plan expected it to settle well below the frequency of equation (3) (R10).
At tt and Vcnt 0.3 V, the broken loop passes a whole turn at 772 MHz at
code 0 and 434 MHz at code 7, while the range bench oscillates at 980 and
650 MHz there. The likely cause is the large swing, which drives both
inverter devices far past their bias point and raises their average
transconductance. Sizes were therefore set from transient runs only.

The trim switches have little overdrive at the trip point at ss, where
the bit 0 switch reads 17 to 23 kOhm at code 7 against about 5 kOhm at tt.
At ss a unit therefore adds less than its full capacitance, which narrows
the trim steps there. Every overlap at ss is still 21.8 MHz or more (overlap
bench, signoff run).
