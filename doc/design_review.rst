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
that covers it.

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
     - Transmission-gate devices of L 0.5 um or more, gates driven by the
       bias block's open-loop replica, gm R held between 6 and 15.
     - benches/stage_op.spice at five corners (doc/stage_operating_point.rst);
       range rows at ss_hot and ff_cold.
   * - R2
     - Header, PMOS, NMOS and tail stacked at ss_cold 1.08 V leave no
       headroom, so the Vcnt span collapses.
     - high
     - One starving device a stage (the NMOS tail); the header is a low-drop
       switch and the inverter runs in moderate to weak inversion.
     - benches/stage_op.spice prints the tail's VDS - VDSAT at both Vcnt
       ends.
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
     - range_low and range_high rows. The error budget that reports both
       ratios comes with the model and is not built yet.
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
     - The planted fault drives stage B's kick switch with the wrong
       polarity, clamping XB while running.
     - fault kick_b_polarity (tests/faults/kick_b_polarity.patch) against
       carrier_tt.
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
     - doc/stage_operating_point.rst compares the carrier frequency with the
       small-signal start frequency.
   * - R11
     - A minimum transmission gate gives sigma(ln R) of about 5 %, over
       3.5 deg of phase error worst of 30.
     - medium
     - Transmission-gate area for sigma(ln R) of 1.5 % or less.
     - antiphase_mismatch row (30 samples at tt).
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
     - benches/stage_op.spice prints the broken-loop gain at codes 0 and 7;
       doc/stage_operating_point.rst records a run with the gate drive fixed.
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
     - still open: the in-band setting of each corner is known only once the
       corners close; listed on signoff/pending.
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
     - Vcnt span target raised to 1.20 at every corner, trim unit sized
       within 0.8 of that span.
     - range_low row at ff_cold; stage_op prints the bias current ratio.
