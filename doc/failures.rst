.. ----------------------------------------------------------------------------
.. failures.rst: design failures met on the way
.. ----------------------------------------------------------------------------

==========================
llapso design failure log
==========================

Each entry is a failure seen in a simulation of the schematic, with its
cause and the fix. Entries that are still open name the pending row that
carries them. The figures name the run that showed them.

1. Loop dead at code 0 after the kick
=====================================

The first cut had C of 24 fF and transmission gates of L 0.5 um. The
broken-loop AC run (stage_op bench, tt) gave a start-up loop gain of 0.7
at code 0, and a carrier transient at code 0 decayed after the kick.

Cause: the stage input is loaded by the inverter's Cgs and Miller Cgd, the
long transmission gate's own channel capacitance and the trim switches'
junctions. Against that load a 24 fF C divides the swing by more than
the gm R of the stage can make up.

Fix: C raised to about 38 fF, transmission-gate L cut to 0.25 um, the trim
switches moved to the driven side of the capacitors, a smaller trim unit
and twice the replica current into the NMOS gate diode. The loop gain at
tt rose to 2.7 to 3.0 over codes 0 and 7 (stage_op, tt, after re-centring).
L 0.25 um departs from the plan's L of 0.5 um or more, which was set for
matching; the antiphase_mismatch row holds the result (3.05 deg worst of 30
at tt, carrier bench).

2. Carrier 11 % high once the real buffer loaded the core
=========================================================

With a minimum inverter standing in for the buffer, the carrier ran near
871 MHz at tt. With the buffer, its coupling capacitor and the mixer load in
place, the carrier bench at tt read 966 MHz.

Cause: the stand-in loaded XA and XB with more capacitance than the AC
coupled buffer input, which sees its 24 fF coupling capacitor in series with
a small inverter.

Fix: C raised from 38 fF to 49 fF. The runs at 38, 45 and 50 fF gave 966,
898 and 865 MHz, so the frequency moves about as C to the power -0.5, as it
does for a fixed R.

3. Netlists built with missing subcircuits
==========================================

xschem wrote "IS MISSING" comments in place of the project's own
subcircuits when the shell's PDK variable named another kit, and the build
went on with an empty stage.

Cause: the kit's xschemrc reads PDK, and the Makefile set it only where it
was unset.

Fix: the Makefile sets PDK to ihp-sg13g2 unconditionally, and
tools/netlist_cell.py fails on any symbol that xschem could not find.

4. Tail in triode at every corner (open)
========================================

The stage_op bench prints the tail's VDS - VDSAT at -0.08 to -0.22 V at
every corner and both Vcnt ends (make stage-op, table in the stage
operating-point notes). The tail is meant to be the one starving device.

Cause: the self-biased inverter settles at its own trip point, where its
current depends on the two thresholds and the supply. With a tail eight
times the bias diode, that current (67 uA at tt, 12 uA at ss_cold,
136 uA at ff_cold, Vcnt 0.3 V) is below what the tail would carry in
saturation, so the tail only adds a series resistance. At ss_cold the two
L 0.13 um thresholds alone take 0.92 V of the 1.08 V supply, which leaves no
room for a saturated tail at any practical width.

Fix: not found yet. Item 5 carries it.

5. Frequency spread of three over the corners (open)
====================================================

The range bench reads 341 to 535 MHz at ss_cold, 686 to 1091 MHz at tt and
1000 to 1691 MHz at ff_cold over codes 0 and 7 and Vcnt 0.3 and 0.9 V
(signoff sim range, schematic). range_high misses at ss_cold and ss_hot, and
range_low at ff_cold and ff_hot.

Cause: item 4. The stage current follows the thresholds and the supply
instead of the bias, so gm, and with it the frequency, moves by a factor
of three where the plan allowed about 15 %.

Fix: not found yet. The rows stand on signoff/pending with their best
figures. Candidates are a lower tail ratio with wider inverter devices so
that the tail saturates at tt and ff, and a supply for the stages regulated
from a replica, which moves the headroom problem out of the signal path.
