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
while the count is at or below the target. The chosen code is the last one
at or below the target or the code above it, whichever count is nearer.
Both counts are known from the steps, except where every VCNT_CODE step lay
above the target and code 0 was never measured. The DAC turns VCNT_CODE
into VCNT = 0.3 V + VCNT_CODE x 0.6 V / 63.

The chosen setting is then measured once more, and ERROR is set from that
final count alone, so a count corrupted earlier in the search can never pass
unnoticed. Three special cases extend the final measurement:

* Where code 0 was taken unmeasured and its final count lies below the
  target, code 1 replaces it when its count is nearer, and is measured
  again.
* Where the final count lies outside the limits, VCNT_CODE first moves one
  DAC step toward the band (up for a count below COUNT_LOW, down for one
  above COUNT_HIGH) and that setting is measured. This mends a setting
  whose count alone reads off while its neighbour is in band. The step is
  taken once a search.
* Where the count after that step still lies outside the limits with the
  trim code below 7 and VCNT_CODE below 63, the VCNT_CODE search is
  repeated once on the next slower trim code and its result measured. The oscillator's Vcnt law is
  concave, and near 0.3 V one DAC step can be wider than the band.
  Choosing the trim code at VCNT_CODE 32 was also evaluated on the fitted
  model, with the counts computed rather than simulated, and missed the
  band at 81 of 2005 reachable corner and scale points, because the overlap
  of adjacent codes is too small for half a span. The repeated search
  missed none.
* Where CAL_CLK is found missing, the search stops at once, and TRIM and
  VCNT_CODE return to their reset values with ERROR.

ERROR is low only when the final count lies within COUNT_LOW to COUNT_HIGH.
With one count of error either way this holds the carrier within 860.37 to
879.76 MHz.

A START edge during a search begins a new search at once, and DONE rises
only for that one.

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
   * - COUNT_LOW
     - 1642
     - lowest final count that clears ERROR
   * - COUNT_HIGH
     - 1677
     - highest final count that clears ERROR

3. Timing of a search
=====================

Every step takes three reference periods. In the first the new code
settles, which leaves 30.5 us for the VCO and the DAC. In the second the
gate is open, and in the third the count freezes before it is read on the
following edge. The final measurement is one more step, and two periods
after it confirm that its window opened and closed. The sequence is
summarised below.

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
   * - Final measurement
     - 3
   * - Window confirmation
     - 2
   * - START to DONE
     - 35 (1.07 ms)
   * - Code 1 measured after code 0
     - 3 more
   * - VCNT_CODE search repeated on the next trim code, with its final
       measurement
     - 21 more
   * - START to DONE, longest
     - 59 (1.80 ms)

CAL_EN is high for 32 reference periods in a search without the special
cases. EN of llapso must stay high from before START until DONE. If EN
falls during a search, CAL_CLK stops and the search ends with ERROR, or
with a final count that shows whether the carrier is in the band.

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
     - two registers. Each window must be seen closed when the next one
       opens and open when its gate falls, and the last window closed one
       period later, or CAL_CLK is missing. The first check of a search is
       skipped, because a window left open by a lost CAL_CLK is still being
       flushed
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
0.8 ns, the fastest carrier that the search may count. Its edge is taken as
0.12 ns at both corners. The buffer drives CAL_CLK from a 2u/1u inverter
into one counter input, and 50 to 80 ps is expected at the typical corner,
so the figure assumes half as slow again. No simulation of the buffer has
checked it. The first prescaler register needs a pulse longer than the
0.4 ns half period in the slow Liberty once the edge passes about 0.16 ns. The prescaler's
generated clocks sit on register outputs, which stops the clock-tree
builder, so the flow creates them after the tree is built.

5. Verification
===============

5.1 Testbench
-------------

The testbench drives llapso_cal with an oscillator model whose frequency
against trim code and VCNT_CODE is a table made by tools/osc_table.py from
the fitted model of llapso. A missing or broken fit stops the bench with an
error. After each code change the frequency relaxes with a 2 us time
constant. Each of the five fitted corners runs at seven scales (0.91 to 1.09
in steps of 0.03), which cover more than three sigma of mismatch at sigma
2.3 to 2.9 %. The directed cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected result
   * - slowest corner x0.5, fastest corner x3.0
     - band out of reach, ERROR with the extreme setting, the second past
       the counter's full scale
   * - tt_concave x0.960 and x1.063 (fitted tt end points joined by
       f_low + span x (code / 63)^0.6)
     - in the band without ERROR, where the first VCNT_CODE search steps
       across the band and the repeated search is needed
   * - ff_cold scaled so that code 7 gives 867.0 MHz at VCNT_CODE 0
     - in the band, code 7 measured
   * - ss_hot, the setting of the plain search 20 MHz low, then 20 MHz
       high, from its final count on
     - in the band without ERROR on the same trim code, one DAC step from
       that setting (without the step toward the band, the repeated search
       on the slower code ends at 836.9 MHz with ERROR)
   * - every setting at one frequency, counts 1641, 1642, 1677 and 1678
     - COUNT as built, ERROR exactly outside 1642 to 1677
   * - CAL_CLK gap of 4.75 us in window 2, CAL_CLK 4.3 us late in window 1
       at ff_cold, gap of 2 us in the final window
     - ERROR, or no ERROR only with a setting inside the limits
   * - CAL_CLK stopped for good in window 5, in the last search window and
       in the final window, each followed by a healthy search
     - ERROR at the reset code, then the healthy search passes on its own
   * - START again 12 periods into a search
     - DONE only after a complete new search
   * - no CAL_CLK
     - ERROR at the reset code

The checks are listed below. A case whose band no code reaches is not a
failure of the logic. There the testbench requires ERROR and the extreme
setting on the side of the band, and prints the case as out of reach.

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - band
     - the chosen setting is outside 860 to 880 MHz although some setting
       gives a count within the limits
   * - error_flag, error_count, final_count
     - ERROR disagrees with the final COUNT against the limits or with the
       reach of the band, or COUNT differs from the chosen setting's count
       by more than 2
   * - trim_code
     - TRIM is neither the lowest code whose count at VCNT_CODE 0 is at or
       below TARGET nor, where that code reaches no count within the
       limits, the next one (skipped when a count lies within 2 of TARGET)
   * - vcnt_nearest
     - a neighbouring VCNT_CODE is nearer the target by more than 2 counts
   * - count, saturation
     - a window's count differs from f / 16 x 30.52 us by more than 2, or is
       not 4095 above full scale
   * - wrap, count_step
     - the counter steps other than by one, to 1 at a window, or to 0
   * - extreme
     - an unreachable case is not left at the extreme setting
   * - limit_count, limit_error
     - a case at one frequency gives another COUNT than it was built for,
       or ERROR disagrees with the limits
   * - trouble, no_clock
     - ERROR is low with a carrier outside the band after a CAL_CLK gap, or
       a lost CAL_CLK does not end with ERROR at the reset code
   * - restart
     - DONE rises sooner than a whole search after a second START
   * - clock_limit
     - CAL_CLK inside a window of the sweep exceeds 1250 MHz, the flow's
       constraint
   * - cal_en, timeout
     - CAL_EN is high with DONE, or DONE takes over 64 reference periods

The testbench also prints the largest distance of an in-band carrier from
870 MHz over the sweep, and the longest search of the sweep.

The last run (tb/run.sh bench on the committed fit) gave failures = 0 over
58 searches. The results are
summarised below.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - Largest distance of the carrier from 870 MHz, sweep
     - 2.73 MHz (ff_cold x0.97)
   * - Largest distance of the carrier from 870 MHz, every case in the band
       except those at one frequency
     - 3.0 MHz (ff_cold with code 7 at 867.0 MHz)
   * - START to DONE, sweep
     - 35 periods, 38 with code 1 measured after code 0
   * - START to DONE, directed final step toward the band
     - 38 periods
   * - START to DONE, concave law
     - 59 periods
   * - Fastest CAL_CLK in a window, sweep
     - 1103.4 MHz (ff_cold x1.09)

After a CAL_CLK gap or a late start the search can visit a setting above
1250 MHz (1283 MHz with CAL_CLK 4.3 us late at ff_cold), where the counter
is outside its timed range. Such a search ends with ERROR in the cases
run, because the final count is taken at a setting within range.

Four mutations of the RTL were each run once through the testbench, and
each must fail it: limits widened to 1599 to 1719 counts, the window
closure and confirmation checks removed, the farther of the two VCNT_CODE
candidates taken, and the upper candidate never taken.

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
delay. It prints the worst of the setup, hold and minimum pulse width
slacks (slack_ns) and the sum of routing DRC violations, antenna violations
and open nets (violations). The Liberty gives no minimum period, so the
pulse width checks stand for the period check of CAL_CLK.

The last run took 3 minutes on two threads and placed 15058 um2 of standard
cells in a core of 35029 um2. Its figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - Slow
     - Fast
   * - Setup slack
     - 0.233
     - 0.555
   * - Hold slack
     - 0.276
     - 0.117
   * - Minimum pulse width slack
     - 0.055
     - 0.157

The pulse width slack at the slow corner is the tightest figure. It belongs
to the low phase of the first prescaler register, which needs 0.345 ns of
the 0.4 ns half period at a 0.12 ns edge. Routing DRC, antenna and open net
counts are 0.
