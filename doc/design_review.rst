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
       replica regulates only at ff, and gm R is 14 to 20 (open, listed).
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
       ends, 0.23 V or more at every corner.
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
     - The stage operating-point notes compare the oscillation frequency
       with the small-signal start frequency; the oscillation runs above
       it here.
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
     - benches/stage_op.spice prints the broken-loop gain at codes 0 and 7
       (1.3 to 4.1, below 3 at code 0: open, listed); the stage
       operating-point notes record a run with the gate drive fixed.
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
     - range_low row (815 MHz at ff_cold); trim_overlap row (21.8 MHz least,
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
     - still open, listed on signoff/pending. The stage_op bench prints
       gm R (14 to 20) and the TG resistance at every corner.
   * - C2
     - With a Vcnt span of 1.09 and f falling as C to the power -0.5,
       code 7 at 0.3 V cannot reach 860 MHz at ff_cold.
     - high
     - None needed: the Vcnt span at ff_cold is 1.33 at code 7, not 1.09.
     - range_low row: 815 MHz at ff_cold and 769 MHz at ff_hot.
   * - C3
     - At ss_cold the trim switches have almost no overdrive at the
       stage's trip point, so a unit adds only part of its capacitance and
       adds loss at code 7.
     - medium
     - Accepted as a risk. The stage_op bench prints the bit 0 switch at
       code 7: 4.6 to 4.9 kOhm at tt, 17 to 23 kOhm at ss and 1.6 to
       2.1 kOhm at ff, so the units take part of their capacitance at ss.
       The runs include the effect, and no switch was resized.
     - stage_op loop gain at code 7, ss_cold (3.3 or more); trim_overlap at
       ss_cold (27 MHz or more at every pair).
   * - C4
     - The stage current now comes from an L 0.13 um mirror, whose
       mismatch between the stages turns into phase error.
     - low
     - Widen the mirror if the mismatch set shows more than 2 deg.
     - antiphase_mismatch row: 1.55 deg worst of 30 at tt.

