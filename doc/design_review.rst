.. ----------------------------------------------------------------------------
.. design_review.rst: review findings on the plan and their cover
.. ----------------------------------------------------------------------------

===========================
llapso design review record
===========================

1. Review of the plan
=====================

The plan was reviewed before any design work against the specification
alone, by working concrete cases through it at the worst corner. Every
finding below was accepted and the plan was changed. No limit of the
specification was eased. A finding whose test or run does not exist yet is
marked "not covered yet" and its part stands on signoff/pending.

The table lists each finding with its severity, the fix and the run or test
that covers it. A figure in the tables comes from the schematic, from the
signoff run whose results the README lists (rows) or from ``make stage-op``
(stage_op figures), unless another run is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transmission gate with its gates at the rails has almost no overdrive
       at a mid-rail trip point at ss_cold 1.08 V, so R and gm R spread
       several times over the corners.
     - high
     - Gates driven by the bias block's open-loop replica, gm R held
       between 6 and 15. The devices are L 0.25 um, not 0.5 um, to keep
       their channel capacitance off the loop (failure log, item 1). The
       replica regulates only at ff, and gm R is 10.8 to 23.3 (open,
       listed).
     - benches/stage_op.spice at five corners (stage operating-point
       notes); range rows at ss_hot and ff_cold.
   * - R2
     - Header, PMOS, NMOS and tail stacked at ss_cold 1.08 V leave no
       headroom, so the Vcnt span collapses.
     - high
     - One starving device a stage. A separate tail did not fit either
       (failure log, item 4), so the inverter's own NMOS is the starving
       device, biased as a mirror through a coupling capacitor; the header
       is a low-drop switch.
     - benches/stage_op.spice prints the NMOS's VDS - VDSAT at both Vcnt
       ends: 0.25 V or more at 0.3 V, and 0.10 V at 0.9 V at ss.
   * - R3
     - Overlap taken between the outer ends of two codes' ranges cannot fail.
     - high
     - Overlap is the highest f of code k + 1 less the lowest f of code k.
     - trim_overlap row (benches/overlap.spice, llapso.measure.overlap and
       its tests).
   * - R4
     - Binary trim steps are uneven, and pair 0 outruns a short Vcnt span.
     - high
     - Long-L transconductor active over 0.3 to 0.9 V; each pair's step at
       most 0.8 of the span at its corner.
     - trim_overlap row at every corner and pair; stage_op prints
       I(0.9 V)/I(0.3 V).
   * - R5
     - With code 4 pinned at tt, codes 4 to 7 alone must cover ff_cold.
     - high
     - Downward and upward ratios budgeted apart (1.30 at ff_cold, 1.37 at
       ss_hot).
     - range_low and range_high rows; the error budget gives both ratios
       (1.48 down at ff_cold and 1.79 up at ss_hot against 1.37 and 1.46
       needed; datasheet, section 5).
   * - R6
     - IBIAS still flowing in power-down, or a live NBIAS feeding tail B
       through the XB kick switch.
     - high
     - IBIAS blocked at the pin, NBIAS and tail gates grounded, no kick path
       past the header, the bench's reference mirror switched by EN.
     - powerdown_current row at ff_hot; sleep_after_burst row.
   * - R7
     - Both kicks to one rail excite only the common mode, so a fault of
       that kind is not caught.
     - high
     - The planted fault drives the switch that holds the TG PMOS drive at
       VDD with the wrong polarity of the kick, so it stays on while the
       loop runs. The kick switches themselves are in the drawn core,
       where the layout fault and LVS guard them.
     - fault tg_off_polarity against carrier_tt (791.7 MHz with the
       fault, signoff sim of the carrier bench at tt on the patched copy).
   * - R8
     - About 200 long transients exceed the CI time.
     - high
     - Short segmented benches, trim as DC levels, under 60 s of CPU a run.
     - CPU time of the carrier bench in README.md; one whole CI run timed.
   * - R9
     - Phase from rising crossings folds duty error into phase.
     - medium
     - Phase of LO_N against LO_P at the fundamental, cross-checked with
       pulse centres.
     - tests/test_measure.py: complementary 45 % square waves read 0 deg, a
       10 ps delay at 870 MHz reads 3.13 deg.
   * - R10
     - The steady-state frequency is well below w0 of equation (3).
     - medium
     - Sizes from transient runs; equation (3) only checks the start.
     - The stage operating-point notes compare the oscillation frequency
       with the small-signal start frequency; the oscillation runs above
       it here.
   * - R11
     - A minimum transmission gate gives sigma(ln R) of about 5 %, over
       3.5 deg of phase error worst of 30.
     - medium
     - Transmission-gate area for sigma(ln R) of 1.5 % or less. The TG
       later shrank to 0.665/1.33 um for the frequency plan, and the
       mismatch row bounds the result.
     - antiphase_mismatch row: 1.71 deg worst of 30 at tt.
   * - R12
     - Calibration at 0.6 V picks a code that cannot reach 860 MHz, and an
       11-bit counter wraps.
     - medium
     - Search at Vcnt 0.3 V for the lowest code at or below the target,
       12-bit saturating counter, CAL_CLK gated by CAL_EN.
     - not covered yet: the calibration logic is not built (pending).
   * - R13
     - Loop gain counted from Cgs alone is near one at code 7 and ss_cold,
       and a fixed transmission-gate drive shrinks the Vcnt span.
     - high
     - Loop gain at start of 3 or more with every parasitic; the replica's
       drive follows the tail current.
     - benches/stage_op.spice prints the broken-loop gain at codes 0 and 7
       (1.30 to 3.41; the target became 2 in T1 and is out of reach,
       listed).
   * - R14
     - With f falling with Vcnt, a bench that reads each code at one Vcnt end
       reports the wrong extremes.
     - high
     - Range and overlap measure both Vcnt ends and take the extremes, and
       print the slope sign.
     - range and overlap benches; tests/test_measure.py with f falling with
       Vcnt, inputs in both orders.

2. Second review
================

A second reading of the plan and the specification raised five more cases.
Each was checked against the design as built, by the run named in the
table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The carrier bench always runs code 4 at 0.6 V, so start-up, duty,
       swing and antiphase are judged far outside the band at every corner
       but tt.
     - high
     - A carrier run from sleep at each corner's in-band code and Vcnt,
       held to the same limits.
     - fixed: benches/carrier_inband.spice runs each corner's in-band code
       and Vcnt, with the inband rows (30 mismatch samples at tt).
   * - S2
     - Calibration sets only the trim code, so nothing finds the VCNT that
       puts the carrier in band.
     - medium
     - The calibration logic also searches the VCNT DAC code after the trim
       code, and is repeated at every wake-up window start.
     - not built yet: the rule is in the plan of llapso_cal, listed on
       signoff/pending.
   * - S3
     - The reference behind IBIAS may be switched off with EN and need a
       microsecond or more to settle.
     - medium
     - IBIAS must be settled before EN rises. Only the reference's output
       mirror may be switched by EN (datasheet, port table).
     - every bench: the reference is on before EN rises and its mirror is
       switched by EN; restart bench turns the reference off in sleep and on
       20 ns before EN.
   * - S4
     - No bench sleeps after a burst and starts again, and floating nodes
       keep their burst charge.
     - high
     - Every node has a sleep level (stage inputs follow their held outputs
       through fully-on transmission gates, buffer inputs pulled to a rail).
     - restart bench: sleep_after_burst and restart_settle rows.
   * - S5
     - A Vcnt span of 1.12 with steps of 0.8 of it cannot reach 860 MHz at
       ff_cold.
     - high
     - Fixed by another route than a span of 1.20 everywhere. The span at
       code 7 is 1.10 at ss, 1.18 at tt and 1.28 to 1.34 at ff, and the
       trim unit is a fifth of C, so the wider span at ff covers the lower
       end.
     - range_low row (794 MHz at ff_cold); trim_overlap row (39.5 MHz least,
       ss_hot pair 6); stage_op prints the bias current ratio.

3. Review of the stage change
=============================

The gain stage was changed after the first simulations (failure log,
item 4). The change was reviewed in the same way, by reading and
arithmetic against the specification and the plan, and each case was then
checked against the runs named below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The replica's gate-drive diodes return their current through VMID.
       Where the NMOS diode's source runs out of headroom (tt and ss), the
       replica inverter must make up the difference, so VMID falls below
       the stage's trip point and the gate drives stop tracking.
     - high
     - Accepted. A replica-inverter copy for each diode branch is planned;
       the gates then rail where the headroom is gone.
     - Not built. The TG is sized for its gates at the rails at tt and ss
       (L4), where a copy for each branch would rail them too, and at ff,
       where the diodes have headroom, the present replica already
       regulates (VGP 0.06 to 0.24 V). The stage_op bench prints gm R
       (10.8 to 23.3), VGN, VGP and the TG resistance at every corner.
   * - C2
     - With a Vcnt span of 1.09 and f falling as C to the power -0.5,
       code 7 at 0.3 V cannot reach 860 MHz at ff_cold.
     - high
     - None needed: the Vcnt span at ff_cold is 1.33 at code 7, not 1.09.
     - range_low row: 794 MHz at ff_cold and 741 MHz at ff_hot.
   * - C3
     - At ss_cold the trim switches have almost no overdrive at the
       stage's trip point, so a unit adds only part of its capacitance and
       adds loss at code 7.
     - medium
     - Accepted as a risk. The stage_op bench prints the bit 0 switch at
       code 7: 8.8 to 18.8 kOhm at tt, 11 to 34 kOhm at ss and 5.9 to
       6.7 kOhm at ff, so the units take part of their capacitance at ss.
       The runs include the effect. The switches were later cut to a
       quarter of their first width for the range (failure log, item 9).
     - stage_op loop gain at code 7, ss_cold (1.30 to 1.48); trim_overlap
       at ss_cold (53 MHz or more at every pair).
   * - C4
     - The stage current now comes from an L 0.13 um mirror, whose
       mismatch between the stages turns into phase error.
     - low
     - Widen the mirror if the mismatch set shows more than 2 deg.
     - antiphase_mismatch row: 1.71 deg worst of 30 at tt, with the bias
       diode at the stage NMOS's size (failure log, item 17).


4. Review of the first circuit
==============================

The first circuit, with every transistor row met on the schematic, was
reviewed by reading its netlists, by short runs at single corners with
wiring capacitance added on the loop nodes (3 fF on each stage input and
output, 1 fF on GN, 0.5 fF on each trim switch node) and by mutating the
measurement code. Findings L5, L8 and L9 concern the noise estimate, the
calibration tap and the schematics. The figures in the last column
come from the signoff run that the README's results name, on the
extracted core, unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Code 0 at 0.9 V reached only 900 MHz at ss_hot, one mismatch sample
       of ten could not reach 880 MHz with any code, and the coverage ratio
       f(ss_hot, code 0, 0.9 V) / f(ff_cold, code 7, 0.3 V) was 1.105
       against 1.13 for the band and 3 sigma of mismatch each side.
     - high
     - Trim unit of 0.37 C on a 56 fF C, trim switches at a quarter of
       their first width, four times the stage current per unit of IBIAS
       and the core drawn compactly (failure log, items 9, 10 and 17).
       Coverage is 1.35 on the schematic with the wiring estimate and 1.36
       on the extracted core.
     - band_top row (ss_hot, code 0 at 0.9 V, 30 samples, mean less
       3 sigma 993.7 MHz) and band_bottom row (ff_cold, code 7 at 0.3 V,
       mean plus 3 sigma 850.6 MHz); range_low and range_high rows.
   * - L2
     - Start-up at code 0 and Vcnt 0.3 V at ff_cold had a loop gain of 1.3
       and took 34 to 61 ns as wiring was added, and the kick had decayed
       to residue before the loop started.
     - high
     - Stage input load cut (quarter-width trim switches, TG at L 0.25 um)
       and the kick of L3. The loop gain at code 0 and 0.3 V at ff_cold is
       2.1. The least loop gain of every corner, 1.2 at ss_cold and Vcnt
       0.9 V, misses the target of 2 (failure log, item 11).
     - startup_code0 row (ff_cold and ff_hot); loop_gain row at every
       corner (stage_op, stage copies with the extracted loads since E5),
       unmet and listed.
   * - L3
     - Each series C held VDD in sleep, so on release INB rose to 2.085 V
       at ff_cold, 0.77 V over VDD.
     - medium
     - Each stage input held at the rail opposite its own output with the
       TGs off in sleep, released by a bias-ready detector once NBIAS is
       up (failure log, item 8; section 6).
     - stage_excursion row at every corner (0.04 V or less).
   * - L4
     - The replica held the TG gates at the rails at tt and ss, R spread
       7.1 to 20.8 kOhm and f at one setting spread 2.07 times over the
       corners.
     - medium
     - The TG is sized for the frequency at tt with its gates at the rails
       at ss, and the replica's diodes are wider, so R rises at ff where
       the loop gain is short. No servo was added, because a servo against
       rhigh brings rhigh's spread and tempco into f (T2). The spread of f
       at code 4 and 0.6 V is 1.95.
     - stage_op prints R and gm R at every corner and both Vcnt ends
       (stage operating-point notes); carrier rows at every corner.
   * - L5
     - The phase-noise estimate started its .noise run at 200 MHz, so the
       noise of the bias lines at 1 MHz was never counted (NBIAS 23.7
       nV/rtHz, about -86 dBc/Hz in total), and it doubled XA's input
       noise, which already holds every device, for two nodes (+3 dB).
     - medium (stretch row)
     - Each device's noise is taken at the stage node, XA or XB, where it
       is strongest, and the noise and cross-spectra of NBIAS, VGN and VGP
       at 1 MHz are folded in through each line's measured frequency
       sensitivity (failure log, item 16). The 2 um bias diode gave 27 %
       of the line noise at ss_cold and 35 % at ff_hot, beside 34 % and
       12 % from the VGN current source, so it did not dominate the
       noise. It did dominate the frequency mismatch, and it is now the
       stage NMOS's size with IBIAS at 80 uA (failure log, item 17).
     - phase_noise stretch row at every corner (noise bench), unmet at
       ff_cold; datasheet, section 6.
   * - L6
     - A 1 mV ripple at mid-rail read 870 MHz, a flat output read 0 MHz,
       and a two-point record gave a supply current.
     - high
     - Amplitude, decay, cycle and point floors on every crossing-based
       figure, with no figure and a non-zero exit below them (failure log,
       item 7).
     - pytest cases of the measurement and the post-processing: a ripple
       at mid-rail, flat, decaying, short and two-point records, a dead
       segment and a dead second start.
   * - L7
     - 15 of 46 mutants of the measurement code survived, stage_op's worst
       picks were untested, and the restart test passed a factor of 2.
     - medium
     - A test for each error branch of the post-processing, worst picks
       with unequal values in both orders, restart bounds within 5 %.
     - pytest (228 cases).

   * - L8
     - CAL_EN high moved the antiphase error at ss_cold in band from
       -0.10 to -1.13 deg, because the dummy of the CAL_CLK tap on side B
       never switched.
     - low
     - The dummy's gate input follows CAL_EN, with its output unloaded
       (failure log, item 15). The power-down levels in the datasheet were
       corrected with the start-up change (section 6).
     - calen_carrier, calen_antiphase, calen_duty and calen_level rows
       (carrier_calen bench, in-band setting, every corner).
   * - L9
     - The schematics were written from the SPICE cells by a general
       converter, with no wires, labels over each other, PMOS beside NMOS
       and the differential halves not mirrored.
     - low
     - Each block is drawn in xschem with wires as its one source, rails at
       top and bottom, PMOS over NMOS and the halves of the core and the
       buffer mirrored. Only the trim bank is typed out by a script. The
       kit's models compute the junction areas from w, l and ng.
     - The netlists match the earlier ones device by device, and LVS of
       the drawn core against them passes (signoff run of
       signoff/core.toml); every bench runs on them.

5. Review of the second step's targets
======================================

The targets for the second step were reviewed by reading, arithmetic and
three tempco runs on a copy with the TG replaced by rhigh. The plan was
changed before the work started.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - An upper bound of 15 on gm R excluded every stage with a start-up
       loop gain of 3.
     - high
     - Bound on gm R dropped; a loop gain of 2 or more at codes 0 and 7
       is the start-up target.
     - loop_gain row (unmet, listed with five attempts in the failure
       log, item 11); gm R is 10.5 to 22.7 (stage_op).
   * - T2
     - A servo of R against rhigh brings rhigh's 25 % corner spread and
       -2300 ppm/K into f.
     - high
     - No servo; the spread is printed and the band-edge rows are taken
       at the slower and the faster corner of each pair.
     - range run: ss_hot is the slowest corner at code 0 and 0.9 V
       (1078 MHz against 1173 MHz at ss_cold) and ff_cold the fastest at
       code 7 and 0.3 V (793 against 741 MHz at ff_hot); spread 1.95.
   * - T3
     - The measurement floor was to come after the design work that
       relies on it, and the crossings before the extracted re-centre.
     - high
     - The floor landed first; the crossings ran last, on the extracted
       core.
     - failure log, item 7; datasheet, section 5.
   * - T4
     - Two 30-sample rows of 150 ns runs would take CI to about 179
       CPU-minutes.
     - medium
     - One 100 ns band-edge bench for both rows;
       inband_antiphase_mismatch dropped, because it repeated
       antiphase_mismatch at tt.
     - CPU time of one extracted carrier run and of the whole CI run, in
       the README.
   * - T5
     - The error budget could not separate supply from process, because
       every corner ties them, and the VCNT DAC search had no place in
       the plan or the ports.
     - medium
     - The budget adds tt at 1.08 and 1.32 V, and llapso_cal searches
       VCNT_CODE[5:0] after the trim code.
     - error budget (datasheet, section 5: supply -9.0 to +8.2 % at tt);
       cal_bench row.

6. Review of the start-up and power-down change
===============================================

The bias-ready detector, the input clamps and the TG-off switches (failure
log, item 8) change the bias block and the core, so they were reviewed by
one reviewer who had no part in them, given only the specification and a
description of the change. The review used 20 ngspice runs of its own,
among them a 395-sample mismatch run of the detector at ss, 0 C, 1.32 V.
Both faults below were accepted and fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The detector compared a quarter copy of the bias diode with a
       0.8 to 2.3 uA pull-up and tripped at 4.4 to 10 uA of the diode's
       20 uA. At ss, 0 C, 1.32 V an offset of 44 mV (2.6 sigma) held KICK
       at half supply, so the clamps stayed on and the loop never started.
     - high
     - The detector's NMOS is a full copy of the bias diode, so the bias
       current outruns the pull-up 8 times over. The reviewer's mismatch
       run of that size gave KICK of 0.013 V or less in 388 samples.
     - kick_release row: settled KICK and KICK_N within 0.05 V of their
       rails over 30 samples at ss, 0 C, 1.32 V.
   * - K2
     - KICK drove the clamps with no gain stage, so a smaller offset left
       it between the rails. A 35 mV offset left KICK at 0.51 V, which
       lowered f by 9.7 % and stretched settling to 82 ns; 24 of 395
       samples left KICK above 0.4 V.
     - high
     - KICK and KICK_N come from an inverter pair, so both reach the
       rails.
     - kick_release row; startup, startup_code0 and restart rows at every
       corner.

The review found no fault in the release timing (KICK falls 4.9 to 7.4 ns
after EN), the restart after 100 ns of sleep, charge injection from the
clamps, floating nodes in power-down or the antiphase effect of the
unequal kick devices. It found the excursion of INA over VDD closest to
the limit at ff, 0 C, 1.32 V (0.287 V in its own core model), which the
stage_excursion row covers at ff_cold.

7. Review of the calibration logic
==================================

The first cut of llapso_cal was reviewed by one reviewer who had no part
in it, given the specification, the plan of the logic and its design note,
RTL, testbench and flow settings. The reviewer worked the sequences in
Icarus with directed benches and mutated copies of its own and ran no
flow. Every finding was mended before the logic landed. The covering
cases are in the calibration testbench (calibration design note,
section 5).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A window counted only in part passed: CAL_CLK absent for 4.75 us
       in window 2 at tt ended at trim code 1 and 1024 MHz with ERROR
       low, because the chosen setting was never counted again.
     - medium
     - The chosen setting is counted once more and ERROR is set from that
       count alone, and the last window must be seen to close.
     - directed cases gap_window_2, late_window_1, stop_final_window,
       stop_last_search_window and gap_final_window.
   * - Q2
     - A window left open by a lost CAL_CLK made the next healthy search
       end with ERROR at its first step.
     - low
     - The first acknowledge check of a search is skipped; the first
       window must still be seen closed when it opens.
     - each stop case followed by a healthy search.
   * - Q3
     - Trim code 7 was chosen without a count when codes 3, 5 and 6 read
       above the target, so ERROR rose at 867.0 MHz (ff_cold, x1.092).
     - low
     - Covered by the count at the chosen setting (Q1).
     - directed case ff_cold_code7_867.
   * - Q4
     - The chosen code puts the target at the steep end of its VCNT
       span, where one DAC step jumped the band (tt x1.069, concave law:
       859.5 and 881.5 MHz at VCNT_CODE 0 and 1).
     - medium
     - On a miss the VCNT_CODE search is repeated once on the next trim
       code. Choosing the code at VCNT_CODE 32 instead missed 81 of 2005
       reachable points of the fitted model, because adjacent codes
       overlap by less than half a span.
     - tt_concave cases at x0.960 and x1.063.
   * - Q5
     - A tolerance of 18 counts about 1659 let a carrier 0.17 MHz below
       the band pass and could flag one in band.
     - low
     - Separate count limits COUNT_LOW = 1642 and COUNT_HIGH = 1677
       (860.4 to 879.8 MHz with one count of error).
     - flat_count cases at 1641, 1642, 1677 and 1678.
   * - Q6
     - The testbench passed a tolerance of 60 counts and a design with
       the acknowledge checks removed.
     - medium
     - Directed cases at each limit and for CAL_CLK gaps, late starts and
       stops.
     - the review's four mutants fail the testbench with 8, 3, 26 and 17
       failures.
   * - Q7
     - The testbench's stand-in law was far from the extracted figures
       (1770 against 1455 MHz at ff_cold, code 0, 0.3 V), and scales of
       0.94 to 1.06 covered only about 2.3 sigma of mismatch.
     - medium
     - The table comes from the fitted model alone, with no fallback, at
       scales of 0.91 to 1.09 and with a concave VCNT law as well.
     - cal_bench row; pytest of tools/osc_table.py with a missing and a
       garbled fit.
   * - Q8
     - A START during a search was dropped without notice.
     - low
     - It starts a fresh search, and DONE rises only for that one.
     - directed case start_during_search.
   * - Q9
     - Minimum pulse width at 0.8 ns was never checked, and no edge was
       set on CAL_CLK.
     - low
     - CAL_CLK has a 0.12 ns edge in the constraints, and the pulse-width
       slack counts in the slack figure.
     - cal_slack row (0.055 ns, pulse width at the slow corner).

8. Review of the built specification
====================================

The whole specification, built and signed off on the extracted core, was
reviewed by three reviewers who had no part in it. One read the schematics
and benches and ran about 20 short simulations, one read the layout script,
the extraction and the kit-rule script and ran the core's sign-off, and one
fed held-out records to the measurement code, ran the model at a coarse
step and ran held-out scenarios through the calibration search. The layout,
the error budget and the flow came out clean. E1, E2 and the review of the
next steps (section 9) are answered by the bias block's second cut, which
comes after the repairs below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - IBIAS pin at 0.78 to 0.82 V at ss and 1.08 V, so the bench's 80 uA
       mirror leaves saturation and delivers 70 to 72 uA; every ss figure
       was taken at that current.
     - high
     - IBIAS into its own low-Vgs diode, mirrored into NBIAS; the bench's
       reference switched at its mirror gate (bias block, second cut).
     - not covered yet: bias block's second cut, listed on
       signoff/pending.
   * - E2
     - VCNT transconductor in triode over the top of the VCNT range
       (VDS - VDSAT down to -0.28 V at ss_hot, 1.08 V, 0.9 V), so the
       tuning gain collapses there and follows the supply.
     - high
     - Transconductor kept saturated to 0.9 V at every corner and supply
       (bias block, second cut); the model's law gains a knee term
       meanwhile (E3).
     - not covered yet: bias block's second cut, listed on
       signoff/pending.
   * - E3
     - The model was 2.66 % off inside the tuning range (ss_cold, code 3,
       0.7 V), where the locked row never looks.
     - high
     - The law gains a knee term, shared by every code and measured at
       code 0 and 0.8 V; four held-out settings ride in the fit run, which
       the fit never takes.
     - model_heldout row, worst of codes 6, 3, 4 and 1 at 0.8, 0.7,
       0.5 and 0.4 V at every corner (1.75 % at ss_hot; code 3 at 0.7 V
       at ss_cold now 0.98 %).
   * - E4
     - A sleep of 2 ns at ss_cold restarted without a kick, and one of
       5 ns fired the kick after EN had risen, driving the buffer input IB
       over VDD.
     - medium
     - A PMOS from VDD to DETECT gated by EN, so KICK follows EN down
       within 0.5 ns (failure log, item 18).
     - short_sleep2_settle, short_sleep5_settle (28.9 and 30.9 ns) and
       short_sleep2_buffer, short_sleep5_buffer (0.12 and 0.11 V) at
       ss_cold.
   * - E5
     - The loop-gain row loaded its stage copies with the first-circuit
       estimate, not the extracted loads.
     - medium
     - The stage_op bench reads the extracted core's capacitors from the
       signoff netlist at each corner, couplings between the copies
       included.
     - loop_gain row, 1.16 at ss_cold (code 0, VCNT 0.9 V), out of reach
       and listed; tests of the capacitor reading.
   * - E6
     - A spike near a crossing added a cycle: 895.6 MHz read from an
       870 MHz record, and 1761.5 MHz from one with a notch after each
       rising edge.
     - high
     - Every counted cycle within 20 % of the window's median period, or
       the figure fails (failure log, item 19).
     - pytest records with a spike and a notch, at measure and bench
       level.
   * - E7
     - The settling time accepted a final window still growing, so
       start-ups of up to 138 ns passed the 100 ns rows.
     - high
     - The final window is refused while its last quarter swings more
       than 1 % above its first.
     - pytest records with first-order envelopes of 30 to 60 ns.
   * - E8
     - A dead LO_N passed the restart figure and went into the fitted
       amplitude.
     - medium
     - Each output is held to its own floor wherever a figure reads the
       pair (carrier benches, restart, short sleeps, model fit run).
     - pytest records with LO_N dead after the second EN, in a carrier
       record and in the fit run.
   * - E9
     - The Verilog-A model aliased 868 MHz to 132.7 MHz at a 1 ns step.
     - medium
     - $bound_step of 1/40 of the model's own period.
     - model_step row, the model at a 1 ns step against 10 ps at
       every corner (3.4e-4 % at worst); pytest of the model alone at
       both steps.

Smaller items of the same review were mended as well: the failure log's
detector release (item 8, now 88 % of NBIAS at ss_cold), two stale comments
of the layout script, the calibration note's largest distance from 870 MHz
(2.73 MHz), the supply current's note that it includes the bench's 80 uA
reference, and the search's repeat, which now first steps VCNT_CODE toward
the band (failure log, item 20). The bias-ready detector's NMOS is a quarter
of the bias diode since the diode grew to 8 um, not the full copy that K1
gave it. The failure log says so, and kick_release holds it.

9. Review of the next steps
===========================

The plan's next steps (the bias block's second cut, the repairs of
section 8, the bias block and buffer drawn, a second band) were reviewed by
one reviewer who had no part in them, by reading, arithmetic and five short
runs on a copy. The plan was changed before anything was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A pin at VDD - 0.35 V still leaves the bench's mirror 3 to 7 %
       short at ss and 1.08 V, and the pin rides on NBIAS.
     - high
     - The target is the delivered current, within 2 % at every corner
       and supply, with IBIAS into its own diode.
     - not covered yet: bias block's second cut.
   * - P2
     - A PTAT reference cuts the drift at tt only from 11.8 to 9.4 %.
     - medium
     - The TG gate drive backed off at the cold end, or a super-PTAT
       term, each kept only after a five-corner spread run.
     - not covered yet: bias block's second cut (tempco stretch row,
       listed).
   * - P3
     - -87 dBc/Hz at ff_cold is out of reach by a bias-line filter, and
       the estimate's own scatter is about 4.6 dB.
     - medium
     - The own target is the -85 limit, from an estimate steadied to 1 dB
       between runs; more signal energy at the stage nodes.
     - not covered yet: bias block's second cut (phase_noise stretch
       row, listed).
   * - P4
     - CI time: the extracted core costs 17 % more CPU per transient, and
       the planned rows would take CI to about 200 CPU-minutes.
     - medium
     - Range and overlap decks shortened to 195 ns with one VCNT step;
       carrier_calen and tempco on 100 ns decks, band_edge on 85 ns and
       the carrier on 130 ns; run time of each bench in the README.
     - README, run time of each bench in the CI run.
   * - P5
     - A coverage ratio of 1.30 leaves about 5 MHz at 928 MHz at 3 sigma.
     - medium
     - Coverage of 1.33 or more, with 25 MHz at both band edges.
     - not covered yet: bias block's second cut and the second band.

Three savings that the plan named for P4 could not be made as written.

* Range and overlap were to be one sweep per corner. The locked trim_overlap
  row sets pair 0 to 6, and signoff refuses a deck that never uses {pair},
  so the overlap bench still runs once for each pair. Each of its runs and
  the range run were cut from 260 to 195 ns instead, which reads every
  setting closer to its settled value than before (code 0 at 0.3 V at
  ss_cold: 951.1 MHz against 951.3 MHz settled, where the 260 ns deck read
  948.8 MHz).
* The tempco runs at ss_hot and ff_hot repeat those at ss_cold and ff_cold,
  but the locked tempco row names no corners, and a project's configuration
  cannot narrow a locked row. They stay, on 100 ns at each temperature.
* antiphase_mismatch reads the carrier bench, which also carries the
  startup row. A 100 ns carrier deck could read a first-order start-up only
  up to a 90 % time of about 45 ns, so the carrier deck was cut from 150 to
  130 ns only, which reads one up to about 67 ns against 33 ns at worst
  today. band_edge went from 100 to 85 ns, which moved its figures by at
  most 0.013 % (three samples each at ss_hot and ff_cold).

The final CI run of this change took 212.6 CPU-minutes (37.4 minutes on 8
cores), and two runs of the same benches earlier took 180.6 and 187.2,
against
156 for the run recorded before this change. That run was on a machine
that ran the tt carrier in 41 s, where this one takes 49 s. Timed on this
machine, the changed benches save about 17 run-minutes (overlap 5.3,
carrier 5.0, band_edge 3.3, range 1.4, carrier_calen and tempco about 2),
while the new rows cost about 11.5 (the model bench's held-out segments
4.9 and again 5.2 in the trim-swap fault that reruns it, the short sleeps
1.4). The previous configuration is therefore estimated at about 185
run-minutes on this machine, against 179.6, 186.0 and 211.4 for the three
runs of this one, so the change costs at least what it saves. The ceiling
of about 30 minutes on 8 cores is not kept (32.1 to 37.4).

10. Review of the datasheet
===========================

A later review of the datasheet found four statements that were false or
left out a condition that an integrator needs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - IBIAS pin level given as NBIAS's; antiphase error undefined; no
       supply rule after a search; start-up settings unnamed.
     - medium
     - Pin level from E1, antiphase by fundamentals, 9 mV supply interval,
       start-up settings named.
     - datasheet, sections 2.1, 3.4 and 4.
