.. ----------------------------------------------------------------------------
.. llapso_cal.rst: calibration search logic, design and verification
.. ----------------------------------------------------------------------------

==========================================
llapso_cal: start-up frequency calibration
==========================================

1. Design
=========

llapso_cal sets the trim code and the VCNT DAC code of llapso so that the
carrier lands in the 860 to 880 MHz band. It runs from the receiver's
32.768 kHz reference and raises CAL_EN while it searches, so the buffer
passes a copy of the carrier on CAL_CLK. A four-stage ripple prescaler
divides CAL_CLK by 16, and a 12-bit counter on the prescaled clock counts
over one reference period. At 870 MHz the count is 1659, and one count is
0.06 % of the carrier.

The search first holds VCNT_CODE at 0 (VCNT 0.3 V) and finds, in three
binary steps, the lowest trim code whose count is at or below the target.
Because adjacent codes overlap, the target then lies inside that code's
Vcnt span. Six binary steps over VCNT_CODE follow, each keeping its bit
while the count is at or below the target. The result is the last code at
or below the target or the code above it, whichever count is nearer, and
both counts are already known from the steps, so no seventh measurement is
needed. The DAC turns VCNT_CODE into VCNT = 0.3 V + VCNT_CODE x 0.6 V / 63.

ERROR is raised with DONE when the nearest count is more than TOLERANCE
counts from the target, or when CAL_CLK is found missing. In the second case
the search stops at once and TRIM and VCNT_CODE return to their reset values.

2. Ports and parameters
=======================

The ports are listed in the datasheet of llapso, section 2.2. Every output
is a register on REF_CLK, so TRIM and VCNT_CODE change without glitches.
The parameters are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - TARGET
     - 1659
     - count of the wanted carrier, f / 16 / 32768 Hz (870 MHz)
   * - TOLERANCE
     - 18
     - largest distance from TARGET, in counts, that still clears ERROR
       (10 MHz less one count)

3. Timing of a search
=====================

Every step takes three reference periods. In the first the new code
settles, which leaves 30.5 us for the VCO and the DAC. In the second the
gate is open, and in the third the count freezes before it is read on the
following edge. One more period after the last step confirms that its
window was seen. The sequence is summarised below.

.. list-table::
   :header-rows: 1

   * - Phase
     - Reference periods
   * - START through its synchroniser and edge detector
     - 3
   * - Trim search, 3 steps
     - 9
   * - VCNT_CODE search, 6 steps
     - 18
   * - Confirmation of the last window
     - 1
   * - START to DONE
     - 30 to 31 (0.92 to 0.95 ms)

CAL_EN is high for 28 reference periods. EN of llapso must stay high from
before START until DONE.

4. Clock-domain crossings
=========================

The counter runs on CAL_CLK / 16 and the search on REF_CLK, which are
unrelated. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Scheme
   * - gate
     - REF_CLK
     - CAL_CLK / 16
     - two registers; the window opens and closes on the synchronised level,
       and the counter restarts at the opening edge
   * - acknowledge (synchronised gate)
     - CAL_CLK / 16
     - REF_CLK
     - two registers; it must be low when a count is read and high one edge
       later, or CAL_CLK is missing
   * - count, 12 bits
     - CAL_CLK / 16
     - REF_CLK
     - read a whole reference period after the gate closes, when the counter
       has stopped within three prescaled cycles
   * - reset
     - REF_CLK
     - CAL_CLK domain
     - asynchronous clear from the synchronised reset, which is released
       only while CAL_EN is low and CAL_CLK with it
   * - RST_N, START
     - outside
     - REF_CLK
     - two registers each

The constraints declare the two clock groups asynchronous and cut RST_N and
START, with these reasons written beside them. CAL_CLK is constrained at
0.8 ns, the fastest carrier that the search may count. The prescaler's
generated clocks sit on register outputs, which stops the clock-tree
builder, so the flow creates them after the tree is built.

5. Verification
===============

5.1 Testbench
-------------

The testbench drives llapso_cal with an oscillator model whose frequency
against trim code and VCNT_CODE is a table made by tools/osc_table.py. The
table comes from the fitted model of llapso when the project holds it, and
otherwise from a stand-in law through the band edges of the extracted core
(tb/osc_corners.toml). After each code change the frequency relaxes with a
2 us time constant. Each of the five corners runs at five scales (0.94,
0.97, 1.00, 1.03 and 1.06) to cover mismatch and wiring. Three directed
cases follow: the slowest corner at 0.5 and the fastest at 3.0, where no
code reaches the band and the second saturates the counter, and a search
without CAL_CLK.

The checks are listed below. A case whose band no code reaches is not a
failure of the logic. There the testbench requires ERROR and the extreme
setting on the side of the band, and prints the case as out of reach.

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - band
     - the chosen setting is outside 860 to 880 MHz although some setting
       is inside
   * - trim_code
     - TRIM is not the lowest code whose count at VCNT_CODE 0 is at or below
       TARGET (skipped when a count lies within 2 of TARGET)
   * - vcnt_nearest
     - a neighbouring VCNT_CODE is nearer the target by more than 2 counts
   * - count, saturation
     - a window's count differs from f / 16 x 30.52 us by more than 2, or is
       not 4095 above full scale
   * - wrap, count_step
     - the counter steps other than by one, to 1 at a window, or to 0
   * - error_flag, extreme
     - ERROR disagrees with whether the band is reachable, or an unreachable
       case is not left at the extreme setting
   * - clock_limit
     - CAL_CLK inside a window exceeds 1250 MHz, the flow's constraint
   * - cal_en, timeout, no_clock
     - CAL_EN is high with DONE, DONE takes over 40 reference periods, or
       a search without CAL_CLK does not end with ERROR at the reset code

5.2 Reset test
--------------

The reset test runs in Icarus. START and CAL_CLK are unknown at power-up,
RST_N falls, and every output bit is checked just after, while RST_N is
held for three periods, and four periods after it rises. A bit that is X or
Z at any check is counted in unknown_outputs.

5.3 Planted fault
-----------------

The patch tests/faults/cal_vcnt_compare.patch makes the VCNT_CODE search
keep its bit when the count is above the target. The testbench must fail on
it (cal_bench row).

6. Physical design
==================

flow/llapso_cal/run.sh takes the RTL through the stock OpenROAD flow for
IHP SG13G2 in build/cal_flow, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners. It then loads the routed database with its
extracted parasitics once for each corner, with a 5 % derate on every
delay, and prints the worst setup and hold slack (slack_ns) and the sum of
routing DRC violations, antenna violations and open nets (violations).
