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

On EN rising, the header, the bias switches, the kick switches and the
buffer's input clamps release together, so the loop starts from the same
antiphase kick each time.

3.2 Power-down
--------------

With EN low, no block carries more than leakage (0.20 uA in all at ff_hot,
powerdown bench). The levels of the internal nodes
are listed below, so a second burst starts from the state that the first
one did.

.. list-table::
   :header-rows: 1

   * - Node
     - Level in power-down
   * - Stage supply (behind the header)
     - floating, no path to VDD
   * - XA, XB
     - VSS and VDD, held by the kick switches
   * - Stage inputs
     - their own outputs (VSS for stage A, VDD for stage B), through the
       fully-on transmission gates
   * - NBIAS, NMOS gate bias of both stages
     - VSS; IBIAS is blocked at the pin
   * - Transmission-gate drives VGN, VGP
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

The table gives the specification's rows at each corner, from the
schematic with MOS junction areas and estimated wire loads. The carrier
bench runs code 4 at 0.6 V.

.. include:: results.table

The figure below shows how far each trim code tunes over Vcnt at each
corner, against the band. It is drawn by tools/plots.py (``make plots``)
from the overlap runs of the same signoff run.

.. figure:: tuning.png

   Span of each trim code over Vcnt 0.3 to 0.9 V, schematic.

The start-up at tt is shown below, from the carrier run. LO_N is high as
soon as EN releases the buffer, because XB is held at VDD in power-down,
and the loop settles within 26 ns of EN.

.. figure:: startup.png

   LO_P and LO_N after EN at tt, code 4, Vcnt 0.6 V, schematic.

A swing above 100 % is edge overshoot of about 30 mV beyond each rail
(carrier run at tt), which the peak-to-peak figure counts.

Rows that are not met, and every part of the specification that is not
built yet, are listed in signoff/pending. No figure in this release comes
from an extracted layout.

5. Crossings of the ranges
==========================

The carrier and range benches were also run once, outside CI, at the
crossings that the specification's ranges allow. The first group used
``signoff sim signoff/llapso.toml range carrier --samples 0 --at
vdd=1.08,1.32`` at ss_cold, ss_hot, ff_cold and ff_hot. The second group
swapped the passive corners against the transistors in a copy of the
signoff decks, run by hand in ngspice with the same post-processing. The
table lists the worst figures of each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 7, 0.3 V (MHz)
     - Code 0, 0.9 V (MHz)
     - Start-up at code 4 (ns)
   * - ff, 70 C, 1.08 V, passives bcs
     - 666
     - 1352
     - 15.6
   * - ff, 0 C, 1.08 V, passives bcs
     - 700
     - 1487
     - 19.3
   * - ss, 0 C, 1.32 V, passives wcs
     - 639
     - 1314
     - 37.0
   * - ss, 70 C, 1.32 V, passives wcs
     - 580
     - 1187
     - 30.5
   * - ss, 0 C, 1.08 V, passives bcs
     - 542
     - 1112
     - 20.3
   * - ff, 70 C, 1.32 V, passives wcs
     - 698
     - 1485
     - 31.1

Every crossing reaches both 860 and 880 MHz and starts within 40 ns, with
duty cycles of 50.0 to 50.4 % and antiphase errors below 0.06 deg at
code 4. The corners of the specification remain the worst cases for the
range rows (ss_hot at 1.08 V for code 0, ff_cold at 1.32 V for code 7).

