.. ----------------------------------------------------------------------------
.. datasheet.rst: llapso local oscillator datasheet
.. ----------------------------------------------------------------------------

==============================================
llapso: duty-cycled 870 MHz local oscillator
==============================================

1. Description
==============

llapso drives the switch-pair gates of a passive mixer with a
differential carrier in the 860 to 880 MHz band. It is a two-stage CMOS
phase-shift VCO without inductors, on IHP SG13G2 from a 1.08 to 1.32 V
supply, and it reaches its final frequency within 100 ns of EN rising, so
a wake-up receiver can sleep between short listening windows.

Each gain stage is a CMOS inverter with a transmission gate R from its
input to its output and a series C to the next stage, after "Voltage
Controlled CMOS Phase-Shift Oscillator for Short-Range Wireless
Communication" (section 2). The inverter's NMOS takes the signal through a
coupling capacitor and its bias from NBIAS, so it sets the stage current
as a mirror of the bias block, and the frequency follows IBIAS and VCNT
rather than the thresholds. A 3-bit binary cap_cmim bank beside each C
sets the coarse frequency. The bias block adds a VCNT-controlled current
from a long-L NMOS transconductor with rhigh degeneration, and an
open-loop replica of the stage drives the transmission-gate gates. A
buffer with AC-coupled, self-biased inputs and a cross-coupled pair drives
the mixer and a gated copy of LO_P for the calibration counter.

2. Ports
========

The top-level cell is ``llapso``. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - one supply for every block
   * - EN
     - in
     - CMOS
     - high: oscillate; low: power-down
   * - VCNT
     - in
     - 0.3 to 0.9 V
     - fine tuning, from a DAC of up to 10 kOhm source resistance
   * - IBIAS
     - in
     - 20 uA into the pin
     - bias from the receiver's reference; the pin sits at the bias
       diode's gate, 0.48 to 0.67 V over the corners and Vcnt (NBIAS in
       the stage operating-point table, schematic); see section 3
   * - TRIM0 to TRIM2
     - in
     - CMOS
     - coarse code; 0 is the least C and highest frequency, 7 the most
   * - CAL_EN
     - in
     - CMOS
     - high: CAL_CLK toggles; low: CAL_CLK held low
   * - LO_P, LO_N
     - out
     - rail to rail
     - carrier to the mixer's switch-pair gates; both low in power-down
   * - CAL_CLK
     - out
     - rail to rail
     - copy of LO_P for the calibration counter, low when CAL_EN is low

3. Operation
============

3.1 Enable
----------

The reference behind IBIAS must be settled before EN rises. Only its
output mirror may be switched by EN, because a self-biased reference that
is switched off in sleep can take a microsecond or more to settle, and
the start-up time of section 4 counts from EN with the bias current
already correct. Every bench feeds IBIAS in that way, and the restart
bench turns the reference itself on 20 ns before EN.

On EN rising, the header, the bias switches and the buffer's input clamps
release together, and NBIAS rises. A detector in the bias block, a copy of
the bias diode against a weak pull-up followed by an inverter
pair, then releases the kick switches and the stage input clamps and turns
the transmission gates on, all from the same two lines (KICK and KICK_N).
The loop therefore starts from the same antiphase kick each time, with its
NMOS bias already in place.

3.2 Power-down
--------------

With EN low, no block carries more than leakage (powerdown_current row in
section 4). The levels of the internal nodes are listed below, so a second
burst starts from the state that the first one did. Each stage input is
held at the rail opposite its own output, so both series capacitors start
from 0 V. Every level in the table is within 0.02 mV of its rail at ff_hot
after 95 ns of power-down (powerdown bench on the extracted core, with the
levels printed from a copy of its deck).

.. list-table::
   :header-rows: 1

   * - Node
     - Level in power-down
   * - XA, XB
     - VSS and VDD, held by the kick switches
   * - Stage inputs INA, INB
     - VDD and VSS, held by the input clamps
   * - Transmission-gate drives VGN, VGP
     - VSS and VDD, so every transmission gate is off
   * - Stage supply (behind the header)
     - VDD, through stage B's PMOS, whose gate INB is at VSS and whose
       drain XB is held at VDD; it carries only leakage
   * - NBIAS, NMOS gate bias of both stages
     - VSS; IBIAS is blocked at the pin
   * - KICK, KICK_N
     - VDD and VSS
   * - Buffer inputs
     - VSS (side A) and VDD (side B), as XA and XB
   * - LO_P, LO_N, CAL_CLK
     - VSS

3.3 Tuning and calibration
--------------------------

The trim code brings the carrier near the band at each part, supply and
temperature, and VCNT sets it within the band. The frequency rises with
VCNT at every code and corner. The calibration search that sets the code
is not part of this release, and it must also set the VCNT DAC code after
the trim code, because a fixed VCNT can miss the 2.3 % band.

4. Performance
==============

The table gives the specification's rows at each corner, from one signoff
run. Every row runs the whole oscillator with the core from its extracted
layout (wiring capacitance, no wire resistance) and the bias block and
buffer from their schematics with junction areas and estimated wire loads.
The loop_gain row alone runs on copies of the stage with the wiring
estimate. The carrier bench runs code 4 at 0.6 V.

.. include:: results.table

The figure below shows how far each trim code tunes over Vcnt at each
corner, against the band. It is drawn by tools/plots.py (``make plots``)
from the overlap runs of the same signoff run.

.. figure:: tuning.png

   Span of each trim code over Vcnt 0.3 to 0.9 V, extracted core.

The start-up at tt is shown below, from the carrier run. LO_N is high as
soon as EN releases the buffer, because XB is held at VDD in power-down,
and the loop settles within 23 ns of EN.

.. figure:: startup.png

   LO_P and LO_N after EN at tt, code 4, Vcnt 0.6 V, extracted core.

A swing above 100 % is edge overshoot of about 30 mV beyond each rail
(carrier run at tt), which the peak-to-peak figure counts.

In the same signoff run, over the 30-sample mismatch set, the frequency
at the band edges has a sigma of 2.3 % (ss_hot, code 0 at 0.9 V) and 2.9 % (ff_cold, code 7 at
0.3 V). The margins of the band-edge rows are 122 MHz at the top and
6.1 MHz at the bottom.

The start-up loop gain, 1.29 at ss_cold and Vcnt 0.9 V on the stage
copies with the wiring estimate, misses the design target of 2, and the row is listed as out of reach. The carrier still
starts and settles within 34 ns at every corner and code run. The stretch
rows for phase noise (-83.2 dBc/Hz at ff_hot) and tempco (11.8 % at tt)
are not met in the same run, on the extracted core. Rows that are not met, and every part of the specification
that is not built yet, are listed in signoff/pending.

4.1 Layout
----------

The core (two stages with their trim banks, the header, the kick switches
and their dummies) is drawn by layout/llapso_core.py with the kit's PCells
in 63.8 by 14.9 um (951 um2, signoff run of signoff/core.toml). Stage A and stage B mirror about the vertical axis.
signoff/core.toml checks it with the kit's DRC and LVS, extracts it and
holds its sleep current and area, and ends SIGNOFF PASS.

.. figure:: llapso_core_layout.png

   llapso_core, drawn by layout/llapso_core.py (``make layout-png``).

5. Crossings of the ranges
==========================

The carrier, range and kick benches were also run once, outside CI, on
the extracted core at the crossings that the specification's ranges allow,
with ``signoff sim benches/crossings.toml carrier range kick --samples 0``.
The first four crossings swap the supply against the process and
temperature, and the last two swap the passive corners against the
transistors. The table lists the figures of each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 7, 0.3 V (MHz)
     - Code 0, 0.9 V (MHz)
     - Code 4, 0.6 V (MHz)
     - Start-up at code 4 (ns)
   * - ss, 0 C, 1.32 V, passives wcs
     - 602
     - 1555
     - 828
     - 31.5
   * - ss, 70 C, 1.32 V, passives wcs
     - 537
     - 1376
     - 732
     - 25.0
   * - ff, 0 C, 1.08 V, passives bcs
     - 679
     - 1817
     - 1003
     - 18.3
   * - ff, 70 C, 1.08 V, passives bcs
     - 633
     - 1599
     - 893
     - 14.4
   * - ss, 70 C, 1.08 V, passives bcs
     - 504
     - 1268
     - 723
     - 17.3
   * - ff, 0 C, 1.32 V, passives wcs
     - 717
     - 1924
     - 1018
     - 32.5

Every crossing reaches both 860 and 880 MHz and starts within 33 ns, with
duty cycles of 49.96 to 50.32 %, antiphase errors below 0.02 deg and stage
nodes within 0.03 V of the rails at code 4. KICK settles within 0.1 mV of
VSS at every crossing. The corners of the specification remain the worst
cases for the range rows (ss_hot for code 0 at 0.9 V, ff_cold for code 7
at 0.3 V), so no crossing was added as a row.
