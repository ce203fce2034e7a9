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
and twice the replica current into the NMOS gate diode. The loop gain of
that core at tt rose to 2.7 to 3.0 over codes 0 and 7 (stage_op, tt).
L 0.25 um departs from the plan's L of 0.5 um or more, which was set for
matching. The antiphase_mismatch row holds the result (1.71 deg worst of 30
at tt on the extracted core, signoff run of the present design).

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

4. Tail in triode at every corner
=================================

The stage_op bench printed the tail's VDS - VDSAT at -0.08 to -0.22 V at
every corner and both Vcnt ends, with the first-cut stage of a CMOS
inverter over an NMOS tail of eight times the bias diode.

Cause: the self-biased inverter settles at its own trip point, where its
current depends on the two thresholds and the supply. That current (67 uA
at tt, 12 uA at ss_cold, 136 uA at ff_cold, Vcnt 0.3 V) was below what the
tail would carry in saturation, so the tail only added a series resistance.
At ss_cold the two L 0.13 um thresholds alone take 0.92 V of the 1.08 V
supply, which leaves no room for a saturated tail at any practical width.

Fix: the NMOS of the inverter became the starving device. Its gate takes
the signal through a 24 fF capacitor and its bias from NBIAS through
55 kOhm, so it is a mirror of the bias diode, and the tail is gone. The
PMOS and R self-bias the output where the PMOS carries that current. The
NMOS now keeps 0.23 V or more of VDS - VDSAT at every corner (stage
operating-point notes).

5. Frequency spread of three over the corners
=============================================

With the first-cut stage, the range bench read 341 to 535 MHz at ss_cold,
686 to 1091 MHz at tt and 1000 to 1691 MHz at ff_cold over codes 0 and 7 and
Vcnt 0.3 and 0.9 V (signoff sim range, schematic), so range_high missed at
ss_cold and ss_hot and range_low at ff_cold and ff_hot.

Cause: item 4. The stage current followed the thresholds and the supply
instead of the bias.

The attempts, each a range run at tt, ss_cold and ff_cold on a copy of
the cells, were these:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Code 0, 0.9 V, ss_cold
     - Code 7, 0.3 V, ff_cold
     - Outcome
   * - 1
     - Tail four times wider, so it no longer starves
     - 660 MHz
     - not run
     - Vcnt span at tt fell to 1.04; rejected
   * - 2
     - Attempt 1 with C halved to 24 fF
     - 740 MHz
     - not run
     - still short of 880 MHz
   * - 3
     - Attempt 1 with transmission gates twice as wide
     - 545 MHz
     - not run
     - slower at ss_cold
   * - 4
     - C of 13.5 fF, tail at two and four times the diode
     - no oscillation
     - no oscillation
     - loop dead at code 0
   * - 5
     - Stage of item 4 (NMOS as the starving mirror)
     - 935 MHz
     - 1070 MHz
     - ff_cold 1.87 times ss_cold at code 4, against 3.2 before
   * - 6
     - Attempt 5 with replica diodes four times wider, 6 kOhm
       degeneration, trim unit of 9.75 fF and C of 41 fF
     - 947 MHz
     - 821 MHz
     - every range and overlap row met at the five corners, but code 0
       at ss_hot reached only 887 MHz, 0.8 % above range_high
   * - 7
     - Attempt 6 with 4 kOhm degeneration and a trim unit of 10.3 fF,
       which re-centres tt
     - 966 MHz
     - 815 MHz
     - every range and overlap row met, 2.4 % of margin at ss_hot

Fix: attempt 7 is the design. At ss_hot code 0 reaches 901 MHz, which
leaves 2.4 % of margin to range_high, ff_cold code 7 stays at 815 MHz, and
the smallest overlap is 21.8 MHz (pair 6, ss_hot). The plan expects the
frequency to fall by 5 to 10 % after extraction, which this margin does not
cover yet.

6. IBIAS starved at ss_cold
===========================

With the new stage, the stage current at ss_cold and Vcnt 0.3 V was 9 uA
where 36 uA was expected (stage_op, ss_cold).

Cause: the IBIAS switch was an NMOS with its gate at VDD and its source at
NBIAS, about 0.6 V, which leaves it no overdrive at ss_cold. IBIAS then
pushed the reference mirror of the bench out of saturation.

Fix: a PMOS driven by SLEEP in parallel with the NMOS, so the switch is a
transmission gate.

7. A dead loop read as a carrier in band
========================================

A record with both outputs at mid-rail and a 1 mV ripple at 870 MHz read
870 MHz and settled in 0.54 ns, a flat output read 0 MHz, which meets every
row with a maximum alone, and a two-point record gave a supply current.

Cause: the crossing-based figures counted crossings of any amplitude, and
the carrier figures returned 0 MHz for a loop that held still.

Fix: every crossing-based figure now refuses a record whose cycles swing
less than half of VDD (a quarter on the core nodes of the noise bench),
decay by more than a fifth over the window, or hold fewer than five whole
cycles or 20 points a cycle, and every average needs 20 points in its
window. Such a record gives no figure and the post-processing exits with
a plain message. The pytest cases hold each record.

8. Stage input driven 0.77 V over VDD at every enable
=====================================================

The first circuit slept with each stage input tied to its own output, so
each series C held VDD. On EN stage A's PMOS lifted XA at once while stage
B's NMOS waited for NBIAS, and INB peaked at 2.085 V at ff_cold (carrier,
schematic).

Cause: both series capacitors were charged in sleep, and the loop was
released before its NMOS bias existed.

Fix: in sleep each stage input is held at the rail opposite its own output
(INA at VDD, INB at VSS) with the transmission gates off, so both series
capacitors start from 0 V. A ratioed inverter on NBIAS in the bias block
holds the kick and the transmission gates off until NBIAS is nearly up.
On the extracted core at ss_cold, code 7 and VCNT 0.9 V it releases at
88 % of NBIAS's settled level, and the VCNT share of NBIAS arrives 3 to
5 ns later (design review record, section 8). The stage nodes now stay
within 0.02 V of the rails after EN (stage_excursion row).

9. Coverage of the band short of the target with wiring included
================================================================

With the wiring estimate on the loop nodes (3 fF on each stage input and
output, 1 fF on GN, 0.5 fF on each trim switch node), code 0 at 0.9 V at
ss_hot reached 863 MHz and code 7 at 0.3 V at ff_cold 765 MHz, a coverage
ratio of 1.13 against the target of 1.25 (range, schematic). The start-up
loop gain at code 0 and 0.3 V at ff_cold was 1.23 against 2.

Cause: the trim unit was a fifth of C, which left overlap to spare (21.8
MHz or more at every pair and corner in the first circuit's run) but too
little coarse range, and at ff the replica lowered R below what the loop
gain needed.
The trim switches' junctions loaded OUT at every code.

The attempts below were each a copy of the cells, run at the corners named
(schematic with the wiring estimate). Loop gain is the least of codes 0
and 7 at Vcnt 0.3 and 0.9 V at that corner, and f is the carrier at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Coverage
     - Loop gain, ff_cold
     - Loop gain, ss_cold
     - f at tt (MHz)
   * - A
     - PMOS 4 um
     - not run
     - 1.06
     - not run
     - not run
   * - B
     - trim unit 15.6 fF on C 41 fF
     - 1.255
     - 1.21
     - not run
     - not run
   * - C
     - B, replica diodes twice as wide
     - not run
     - 1.43
     - not run
     - not run
   * - D
     - B, PMOS 12 um
     - not run
     - 1.17
     - not run
     - not run
   * - E
     - B, replica diodes four times as wide
     - 1.279
     - 1.68
     - not run
     - not run
   * - G
     - C 56 fF, unit 20.5 fF, E's replica, 3:1 mirror
     - 1.242
     - 2.48
     - 2.03
     - 648
   * - P
     - G with a half-size bias diode (6:1)
     - 1.48
     - 2.44
     - 0.98
     - 702
   * - S
     - first circuit, trim switches at half width
     - not run
     - 1.56
     - 2.26
     - 893
   * - U
     - E with S's switches and a 3:1 mirror
     - 1.265
     - 2.32
     - 1.80
     - 802
   * - V
     - G with S's switches
     - 1.255
     - 2.81
     - 2.22
     - 678
   * - W1
     - V with the TG 1.5 times as wide
     - not run
     - 2.15
     - 1.22
     - 875
   * - W3
     - V with quarter-width switches
     - not run
     - 3.01
     - 2.19
     - 693
   * - Z1
     - W3 with the TG 1.25 times as wide and a 4:1 mirror
     - 1.36
     - 2.37
     - 1.35
     - 852
   * - Z3
     - U with quarter-width switches
     - 1.29
     - 2.48
     - 1.88
     - 817

Fix: the trim unit is 0.37 of a 56 fF C, the trim switches are a quarter of
their first width, and the replica diodes are wider. Coverage reached 1.35
on the schematic with the estimate. The loop gain at ss and the frequency
at tt trade against each other through the TG width and the stage current
(item 11).

10. First drawn core 17 % slow
==============================

The first drawing of the core ran the carrier at 693 MHz at tt where the
schematic with the wiring estimate gave 835 MHz (carrier, extracted).

Cause: a channel of 13 Metal2 tracks between the NMOS and PMOS rows made
every link between them about 11 um of Metal3, the trim nodes ran beside
OUT at minimum pitch, and INA and INB ran 10 um side by side where they
cross the axis. Extraction gave 17 fF on each input, 25 fF on each output,
2.5 fF from each input to its own output and 2.5 fF between the inputs.
Runs on the schematic put 5 % of frequency on the input-to-output coupling
and 3.6 % on the coupling between the inputs.

Fix: the rows are 0.7 um apart with only OUT between them, the static nets
run outside the rows, each trim plate sits over its switch, and the input
crossings are apart. Extraction now gives 11.0 fF on each input, 8.2 fF on
each output, 0.42 fF from input to own output and 0.40 fF between the
inputs, and the carrier fell 4 % from the schematic instead of 17 %.

11. Start-up loop gain short of 2 at the slow corners
=====================================================

With the core drawn and extracted, the least start-up loop gain at ss_cold
(code 7, Vcnt 0.9 V) is about 1.2 against the target of 2, while ff_cold
reaches 2.0 (stage_op on the stage copies, wiring estimate). The carrier
still starts and settles at every corner (startup and startup_code0 rows).

Cause: at ss the transmission gates sit at the rails, so R is set by the
device width alone, and the frequency at tt, which code 4 must hold near
870 MHz on the extracted core, fixes the same width. A lower R raises the
frequency and lowers the gain at ss; a higher stage current raises both the
frequency and the gain, so the tt centre holds the two together.

The attempts below were each a copy of the cells, drawn and extracted and
run at tt, ss_cold and ff_cold, on the compact layout. R1 keeps the replica
gate-drive diodes of item 9 (NMOS 32 um, PMOS 64 um) and R2 halves them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - f at tt (MHz)
     - Loop gain, ss_cold
     - Loop gain, ff_cold
   * - E1
     - R2, TG 1.4 times as wide
     - 852
     - 1.22
     - 1.90
   * - E2
     - R1
     - 819
     - 1.48
     - 1.80
   * - E3
     - R2, 4:1 stage mirror
     - 845.5
     - 1.33
     - 2.11
   * - F1
     - R2, 4:1 mirror, TG 0.66/1.32 um
     - 881.6
     - 1.20
     - 2.01
   * - F2
     - R2, 4:1 mirror, TG 0.7/1.4 um
     - 916.9
     - 1.09
     - 1.89

The least gain at ss_cold falls at Vcnt 0.9 V, where the starving NMOS
keeps only 0.1 V of VDS - VDSAT (stage_op), so the stage current that the
frequency plan needs there also takes the gain. Three more attempts, each
recorded in signoff/attempts, went after that headroom and R on the
schematic (carrier at tt on the schematic core, 10.5 % above the extracted
one). The base gave 1.23, 1.51 and 2.05 at ss_cold, ss_hot and ff_cold and
964 MHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - f at tt, schematic (MHz)
     - Loop gain, ss_cold
     - Loop gain, ss_hot
     - Loop gain, ff_cold
   * - G1
     - stage PMOS 12 um
     - 902
     - 1.60
     - 1.97
     - 2.31
   * - G2
     - TG 0.5/1.0 um
     - 787
     - 1.81
     - 2.10
     - 2.66
   * - G3
     - G1 with a 5:1 stage mirror
     - 939
     - 1.38
     - 1.59
     - 1.92

Fix: none found within the frequency plan. Each change that lifts the gain
at ss lowers f, and the stage current that would restore f takes the
headroom back. The core keeps a TG of 0.665/1.33 um, which centres code 4
at tt with the replica of item 13, and the loop_gain row stays on
signoff/pending as out of reach, with its best figure.

The stage copies of the row first carried the wiring estimate of the first
circuit (3 fF on each stage input and output). They now take their loads
from the extracted core's netlist at each corner, with the couplings
between the copies and the top level's wire loads on XA and XB. The least
gain at ss_cold is then 1.16 (code 0, VCNT 0.9 V), against 1.30 on the
estimate (stage_op run on the merged design, signoff sim at ss_cold).

12. Range segments too short for the cycle floor
================================================

Once every crossing-based figure needed five whole cycles (item 7), the
range and overlap benches gave no figure where the frequency is lowest,
because each Vcnt and trim segment was 45 ns long and its last 30 % held
too few cycles.

Cause: the segment length was chosen before the floor, for the settling of
a carrier near 870 MHz.

Fix: each segment is 60 ns and the last 40 % of it is measured, which
holds five cycles down to about 210 MHz.

13. Replica inverter no longer a copy of the stage
==================================================

When the stage mirror went from 2:1 to 4:1 (item 9) the stage NMOS doubled
to 8 um, but the replica inverter's NMOS stayed at 0.5 um, a sixteenth of
it against an eighth for the replica PMOS. The replica's trip point VMID
then sat above the stage's, and its gate drives did not match the stage.

Cause: the replica's sizes were not changed with the stage.

Fix: the replica NMOS is 1 um, an eighth of the stage NMOS again. The
least loop gain at ss_cold rose from 1.23 to 1.29, and the TG went from
0.65/1.3 to 0.665/1.33 um to centre code 4 at tt again (872.7 MHz, signoff run,
extracted core).

14. Bias-ready detector stuck under mismatch
============================================

The review of the start-up change (design review record, section 6) found
that at ss, 0 C, 1.32 V a 44 mV offset between the detector NMOS and the
bias diode held KICK at half supply, so the clamps never released, and
that smaller offsets left KICK between the rails, where the TG-off switch
lowered f by 10 % or more and stretched settling to 82 ns. 24 of 395
mismatch samples left KICK above 0.4 V.

Cause: the detector NMOS was a quarter copy of the bias diode, which
outran the 0.8 to 2.3 uA pull-up only by a factor of about 2 at that
corner, and KICK drove the clamps with no gain stage after it.

Fix: the detector NMOS is a full copy of the bias diode, and an inverter
pair drives KICK_N and KICK to the rails. The kick_release row holds the
settled KICK and KICK_N within 0.05 V of their rails over 30 samples at
ss, 0 C, 1.32 V.

15. CAL_EN moved the antiphase error
====================================

The review of the first circuit (design review record, section 4, L8)
found that raising CAL_EN moved the antiphase error at ss_cold in band
from -0.10 to -1.13 deg.

Cause: the CAL_CLK tap is a NAND gate on the buffer's side A, gated by
CAL_EN. Its dummy on side B had its gate input tied off, so the two
second-inverter outputs saw different loads once the tap switched.

Fix: the dummy's gate input follows CAL_EN, with its output unloaded. The
carrier_calen bench runs the in-band setting with CAL_EN high at every
corner, and gave 0.37 deg at ss_cold on the extracted core (signoff sim
of that bench at ss_cold).

16. Phase noise counted one node twice and missed the bias lines
================================================================

The first phase-noise estimate took the equivalent input noise at XA,
which already holds every device's noise, and doubled it for the two
stage nodes. Its .noise run started at 200 MHz, so the noise of NBIAS,
VGN and VGP at 1 MHz, which moves the frequency, was never counted.

Cause: the estimate followed the white-noise form alone, with one node
standing for both.

Fix: each device's noise is taken at the stage node where it is
strongest, and the lines' noise at 1 MHz is folded in through the
frequency sensitivity of each line, measured by pushing a small current
into it. The white part fell by about 4.5 dB, and the line part was then
the larger at every corner; since the bias diode was enlarged (item 17) it
is the larger at ss only (datasheet, section 6).

17. Band bottom missed with a new mismatch draw
===============================================

Once the schematics were drawn in xschem, the instances came out in
another order, so each fixed-seed mismatch sample drew other values. The
band_bottom row then gave mean plus 3 sigma of 886 MHz at ff_cold (code 7,
0.3 V; sigma 4.0 %, against 2.9 % with the earlier draw), and the sigma at
ss_hot rose from 2.3 to 3.1 %.

Cause: the bias diode, 2 um by 0.13 um for a 4:1 mirror into the stage
NMOS, has a threshold sigma of 7.6 mV, and every mV of it moves the
frequency at ff_cold, code 7, 0.3 V by 3.2 MHz. Runs of that setting with a
10 mV offset on each bias device in turn, outside CI, put it at 24 of the
25 MHz of frequency sigma that the bias block gives, with the VGN stack
switch (4 MHz) and the replica current copy (3.5 MHz) next. A sigma of
2.9 % had been a fortunate draw.

Fix: the bias diode is the stage NMOS's size (8 um, four fingers), so the
mirror into each stage is 1:1 and the diode's threshold sigma halves. IBIAS
rises from 20 to 80 uA and the Vcnt mirror from 1:1 to 1:4 to keep the
stage current, which adds about 0.18 mA of supply current at tt with the
bench's reference. The frequency at code 4 and 0.6 V moved by less than
1 % at tt, ff_cold and ss_hot, and band_bottom gave mean plus 3 sigma of
850.6 MHz (sigma 2.5 %) at ff_cold (signoff sim of the band-edge bench,
30 samples).

The bias-ready detector's NMOS kept its 2 um, so since this change it is a
quarter of the bias diode rather than the full copy that item 14 gave it.
It carries the diode's current density at 80 uA, four times what it had,
against the same pull-up, and the kick_release row holds it (0.14 mV at
worst over 30 samples at ss_cold and 1.32 V).

18. Kick not re-armed by a short sleep
======================================

At ss_cold KICK was still low 5 ns after EN fell. A sleep of 2 ns restarted
the loop from its residue without a kick, and a sleep of 5 ns fired the
kick about 1 ns after EN had risen again, which drove the buffer input IB
to 1.62 V, 0.54 V over VDD (short_sleep bench at code 4 and 0.6 V).

Cause: in sleep the detector's output was raised only by its 0.8 to 2.3 uA
pull-up, so KICK followed EN down only after NBIAS had drained and the
pull-up had charged the node.

Fix: a PMOS from VDD to DETECT, gated by EN, raises DETECT as soon as EN
falls. KICK now follows 0.48 ns after EN, the buffer inputs stay within
0.12 V of the rails, and the loop settles 28.9 and 30.9 ns after sleeps of
2 and 5 ns (short_sleep rows at ss_cold).

19. Glitched and still-growing records read as figures
======================================================

An 80 ps spike in one half-cycle of an 870 MHz record read 895.6 MHz, a
notch after each rising edge read 1761.5 MHz, and first-order start-ups of
40 to 60 ns read 81.6 to 97.7 ns where their true 90 % times are 92.1 to
138.2 ns. A restart with LO_N at mid-rail after the second EN read a
settling time and a frequency with exit 0.

Cause: the floors on swing and cycle count checked each cycle's size but
not its length, the settling time took the mean of a final window that was
still growing as the final amplitude, and the settling time read only the
difference of the pair.

Fix: every counted cycle must lie within 20 % of the window's median
period, the final window is refused while its last quarter swings more than
1 % above its first, and each output is held to its own floor where a
figure reads the pair. The records above are pytest cases, and each now
fails. A first-order start-up is readable up to a 90 % time of about 67 ns
in the carrier's 130 ns record (about 83 ns in the restart's second
burst of 145 ns), so no start-up slower than the 100 ns limit can
pass, and one slower than the readable time fails.
An output that stopped part-way through a window was still read from the
cycles before it stopped, so every window now needs a rising edge within a
tolerated period of both its ends.

20. Calibration search ends in ERROR beside an in-band setting
==============================================================

With the setting that a search chose at ss_hot reading 20 MHz low at its
final count, as a disturbed count would, the search repeated the VCNT_CODE
search on the next slower code, which tops out at 836.9 MHz, and ended in
ERROR, though the neighbouring VCNT_CODE was in band (calibration testbench
on the fitted model).

Cause: the repeat on the slower code was the only answer to a final miss.
It suits a DAC step across the band at the steep end of a code's span, but
not a count that reads off on its own.

Fix: a final miss first moves VCNT_CODE one step toward the band and
counts again, once a search, and the repeat on the slower code follows
only if that count misses too. The directed cases with the answer 20 MHz
low and 20 MHz high at its final count end in band on the same code.


21. Model off its fit points and at a coarse step
=================================================

At ss_cold the model gave 785.9 MHz at code 3 and 0.7 V, where the extracted
circuit gives 807.4 MHz (2.66 %), a setting that the locked row at code 4
and 0.6 V never sees. At a 1 ns time step the model's carrier of 868 MHz
read 132.7 MHz from LO_P's crossings, with no warning.

Cause: the parabola in VCNT missed the fall of the tuning gain at the top
of the range, where the VCNT transconductor leaves saturation. The phase
node integrates a constant, so nothing in the model shortened the
simulator's step below its period.

Fix: the law gains a knee term, and four held-out settings in the fit run
hold the model within 2 % off the fit points (1.75 % at worst, model_heldout
row). The model bounds its step to 1/40 of its period, and the model at a
1 ns step stays within 3.4e-4 % of the model at 10 ps (model_step row).
