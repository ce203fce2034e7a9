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

The calibration logic llapso_cal counts that copy against the receiver's
32.768 kHz reference and sets the trim code and the code of the
receiver's VCNT DAC, so the carrier lands in the band at every corner. A
Verilog-A model, fitted at each corner to the extracted core, stands in
for the oscillator in receiver-level runs.

2. Ports
========

2.1 Oscillator
--------------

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
     - 80 uA into the pin
     - bias from the receiver's reference. The pin sits above NBIAS,
       behind the bias block's enable pass gate, at 0.78 to 0.82 V at ss
       and 1.08 V with the bench's reference, which delivers only 70 to
       72 uA there, and higher at 80 uA (design review record, section 8,
       E1). The reference must therefore deliver 80 uA from VDD with at
       most 0.26 V of headroom. The ss figures of section 4 were taken at
       the bench's current. See section 3.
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

2.2 Calibration logic
---------------------

llapso_cal (rtl/llapso_cal.sv) is synthesised beside the receiver's logic
and sets TRIM and the VCNT DAC code. Its ports are listed below, and its
design is described in the calibration design note (doc/llapso_cal.rst).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REF_CLK
     - in
     - 32.768 kHz reference
   * - RST_N
     - in
     - asynchronous reset, active low, released through two registers on
       REF_CLK
   * - START
     - in
     - a rising edge starts a search; it must stay high for two reference
       periods
   * - CAL_CLK
     - in
     - from llapso's CAL_CLK
   * - CAL_EN
     - out
     - to llapso's CAL_EN, high while the search runs
   * - TRIM[2:0]
     - out
     - to llapso's TRIM2 to TRIM0; 4 after reset
   * - VCNT_CODE[5:0]
     - out
     - to the receiver's VCNT DAC, VCNT = 0.3 V + VCNT_CODE x 0.6 V / 63;
       32 after reset
   * - COUNT[11:0]
     - out
     - last count read, CAL_CLK / 16 over one reference period; 4095 at or
       above 2147 MHz
   * - DONE
     - out
     - high from the end of a search to the next START
   * - ERROR
     - out
     - with DONE: the count at the chosen setting lies outside COUNT_LOW
       to COUNT_HIGH (860.4 to 879.8 MHz), or CAL_CLK is missing, in
       which case TRIM and VCNT_CODE return to 4 and 32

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
release together, and NBIAS rises. A detector in the bias block, a
quarter copy of the bias diode against a weak pull-up followed by an inverter
pair, then releases the kick switches and the stage input clamps and turns
the transmission gates on, all from the same two lines (KICK and KICK_N).
The loop therefore starts from the same antiphase kick each time, with its
NMOS bias already in place.

On EN falling, a PMOS gated by EN raises the detector's output at once, so
KICK follows EN within 0.5 ns and even a short sleep re-arms the kick. After
sleeps of 2 and 5 ns at ss_cold the loop settles within 28.9 and 30.9 ns,
and the buffer inputs stay within 0.12 V of the rails (short_sleep rows,
signoff sim at ss_cold on the extracted core).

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

3.3 Tuning
----------

The trim code brings the carrier near the band at each part, supply and
temperature, and VCNT sets it within the band. The frequency falls with
the code and rises with VCNT at every code and corner, and adjacent codes
overlap (section 4.1). A fixed VCNT can miss the 2.3 % band, so the
calibration search sets both.

3.4 Calibration
---------------

With EN high and the carrier running, a rising edge on START begins a
search. llapso_cal raises CAL_EN, so llapso passes a copy of the carrier on
CAL_CLK, and counts CAL_CLK / 16 over one reference period (1659 counts at
870 MHz, 0.06 % a count). With VCNT_CODE at 0 (0.3 V) a three-step binary
search finds the lowest trim code whose count is at or below the target.
The overlap of adjacent codes then puts the target inside that code's VCNT
span, and a six-step binary search over VCNT_CODE finds the code whose
count is nearest the target. The chosen setting is then counted once more,
and ERROR is set from that count alone. Where it misses the band,
VCNT_CODE moves one DAC step toward the band and is counted again, and
where that misses too, the VCNT_CODE search is repeated once on the next
slower trim code. START to DONE takes 35 reference periods (1.07 ms) in a
normal search and at most 59 (1.80 ms), with CAL_EN high for 32 periods in a normal search. EN must
stay high from before START until DONE. The DAC and the VCO must settle
within one reference period (30.5 us) of each code change.

At a fixed setting the carrier falls as the temperature rises. From the
drift of each process and the largest frequency error that a search can
leave (section 5), the carrier stays in the band for at least 4.3 C, so
the search must be repeated whenever the temperature has moved by 4 C
since the last one. The carrier also follows the supply: the budget's
supply term (-9.27 to +8.31 % from 1.08 to 1.32 V at tt, section 5) is
0.74 % or 6.4 MHz per 10 mV at 870 MHz, so from the same 3.73 MHz residual
the carrier stays in the band for 9.8 mV of supply change. The search must
therefore be repeated whenever VDD has moved by 9 mV since the last one,
or VDD must stay within that window from a search to the end of the
listening windows that use it. Both moves take from the same room in the
band, so where temperature and supply both move, the sum of each move over
its own interval must stay below one. The budget has the supply term at tt
only. In the calibration testbench, on the fitted model at
every corner and at scales of 0.91 to 1.09, no search left the carrier
more than 2.7 MHz from 870 MHz.


4. Electrical characteristics
=============================

The table below gives every figure of the specification's rows from one
signoff run. Min and max are taken over the five corners of the
specification (tt, ss_cold, ss_hot, ff_cold and ff_hot, with supply tied to
process) and typ is the median at tt. "Extracted" means the whole
oscillator with the core from its extracted layout (wiring capacitance, no
wire resistance) and the bias block and buffer from their schematics with
junction areas and estimated wire loads. The start-up loop gain runs on
copies of the stage that carry the extracted core's wiring capacitance,
read from its netlist at each corner.

.. include:: characteristics.table

A swing above 100 % is edge overshoot of about 30 mV beyond each rail
(carrier run at tt), which the peak-to-peak figure counts.

The in-band setting of each corner is the code and VCNT of the
carrier_inband bench: code 4 at 0.6 V at tt, 2 at 0.615 V at ss_cold, 1 at
0.557 V at ss_hot, 7 at 0.432 V at ff_cold and 6 at 0.502 V at ff_hot.
The antiphase error is the phase of the fundamental of LO_N against that
of LO_P, less 180 deg, over the last 40 ns of each run. Timing single
edges, from each LO_P edge to the next LO_N edge of the same sense, also
reads the difference of the two duty cycles as phase, which the duty row
bounds.

The start-up loop gain misses the design target of 2 at ss, where the
NMOS headroom is least, and the phase noise and the frequency drift miss
their stretch targets. signoff/pending lists these rows with their best
figures. The carrier starts and settles within 33 ns at every corner at
the settings of the start-up row: code 4 at VCNT 0.6 V, the in-band
settings and, at ff, code 0 at 0.3 V (startup, inband_startup and
startup_code0 rows, extracted). Start-up is slower at low VCNT, where the
stage current is least: at ff_cold and ff_hot, code 0 at 0.3 V settles in
24.3 and 21.2 ns against 18.2 and 14.9 ns at code 4 and 0.6 V (same
run; the two settings differ in code as well). The search tends to land at low VCNT, because it takes the fastest
code that reaches the target from 0.3 V (section 3.4), and no start-up
row runs such settings at ss, where start-up is slowest.

4.1 Tuning
----------

The figure below shows how far each trim code tunes over VCNT at each
corner, against the band. It is drawn by tools/plots.py (``make plots``)
from the overlap runs of the same signoff run.

.. figure:: tuning.png

   Span of each trim code over VCNT 0.3 to 0.9 V, extracted.

Over the 30-sample mismatch set, the frequency at the band edges has a
sigma of 1.5 % at ss_hot (code 0 at 0.9 V) and 2.1 % at ff_cold (code 7
at 0.3 V). The band edges are reached with margins of 149.8 MHz at the top
and 16.8 MHz at the bottom at 3 sigma (band_top and band_bottom rows). The
previous draw of the same fixed seeds gave 2.5 % at both and margins of
114 and 9.4 MHz. The draw changed because a device added to the bias block
reorders the instances, so a margin of this size is known only to about
the standard error of a 30-sample figure (about 10 MHz).

4.2 Start-up
------------

The start-up at tt is shown below, from the carrier run. LO_N is high as
soon as EN releases the buffer, because XB is held at VDD in power-down,
and the loop settles within 23 ns of EN.

.. figure:: startup.png

   LO_P and LO_N after EN at tt, code 4, VCNT 0.6 V, extracted.

4.3 Layout
----------

The core (two stages with their trim banks, the header, the kick switches
and their dummies) is drawn by layout/llapso_core.py with the kit's PCells
in 63.8 by 14.9 um (951 um2, signoff run of signoff/core.toml). Stage A and stage B mirror about the vertical axis.
signoff/core.toml checks it with the kit's DRC and LVS, extracts it and
holds its sleep current and area, and ends SIGNOFF PASS.

.. figure:: llapso_core_layout.png

   llapso_core, drawn by layout/llapso_core.py (``make layout-png``).

5. Frequency error budget
=========================

The budget below splits the spread of the carrier at code 4 and VCNT
0.6 V into its terms, and sets each against the trim step and the VCNT
span that must absorb it. Every corner of the specification ties supply
to process, so the supply term comes from tt at 1.08 and 1.32 V, and the
process term is the ss and ff pairs brought to 27 C and 1.2 V with the
drift of each pair and the supply sensitivity at tt. It is generated by
``make budget`` from the fitted model and runs on the extracted core.

.. include:: error_budget.table

Process is the largest term, and it needs about four trim steps, which the
eight codes cover with the overlap of section 4.1. Over the 30-sample sets
of the band-edge rows, sigma is 1.5 % at ss_hot and 2.1 % at ff_cold, above
the 0.87 % of the budget's ten samples at tt, and the bottom of the band
keeps the least margin (band_bottom row). Ten samples resolve sigma only
coarsely: the previous draw of the same seeds gave 2.03 % at tt, so the
budget's mismatch term and the margins after it move with the draw.

6. Phase-noise estimate
=======================

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the phase noise is an estimate from .noise at the DC
operating point with EN high, combined with responses measured in
transient. The noise bench runs it at each corner's in-band setting (the
code and VCNT of the carrier_inband bench) on the extracted core.

The estimate has two parts, which are added as powers.

* White noise near the carrier. Charges of 1 fC are injected into XA at
  eight phases of the cycle, and the phase step of each against an
  undisturbed run gives the impulse sensitivity Gamma/q_max, fitted with two
  harmonics. Two .noise runs, with the output at XA and at XB, give each
  device's noise at the carrier, and each device is counted once, as a
  current at the stage node where it is larger. The single-sideband noise
  is (Gamma/q_max)^2 (i_A^2 + i_B^2) / (2 (2 pi f_m)^2), after "A General
  Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee,
  section IV), with the sensitivity at XB taken equal to that at XA
  because the core is mirrored.
* Frequency modulation by the bias lines. After the impulse run, 5 uA is
  pushed into NBIAS, VGN and VGP in turn, and the frequency shifts give
  each line's sensitivity df/dV. .noise runs of each line and of each
  difference of two lines give their spectra and cross-spectra from 0.3 to
  3 MHz, flicker included. The frequency noise S_f is the sensitivity
  vector applied to that matrix, and the phase noise is S_f / (2 f_m^2).
  The noise of VCNT's 10 kOhm source and of the IBIAS reference mirror of
  the bench is part of it.

The estimate leaves out the cyclostationary modulation of each device's
noise over the cycle (the noise is taken at the operating point), the
upconversion of the core devices' own flicker noise through the mean of
the impulse sensitivity, the noise of the supply, and any noise that a
DAC driving VCNT adds beyond its 10 kOhm source resistance.

The figure below shows the estimate against offset at each corner, with
the bias-line part alone dotted. The bias lines give the larger part at
ss, and the white part at ff_cold. At ss_cold 46 % of the line noise comes
from the VGN current source, and the replica inverter and the bias diode
give about 11 % each (a .noise run of the weighted line sum, outside CI).
The impulse sensitivity rests on eight impulses, and it moved by up to
1.7 times between runs of nearly the same circuit, so the white part is
uncertain by a few dB.

.. figure:: phase_noise.png

   Phase-noise estimate at the in-band setting, extracted, from .noise.

7. Behavioural model
====================

model/llapso_vco.va is a Verilog-A model of llapso for receiver-level
simulation, compiled with OpenVAF (``make model``) and wrapped as the
``llapso`` subcircuit by model/llapso_model.spice, with the IP's pins. It
integrates the phase in cycles on an internal node through ddt, so it
needs no event functions, and it drives LO_P and LO_N in antiphase with an
envelope that rises after EN with the fitted time constant. Both outputs
are low in power-down.

The frequency law is empirical. At each end of the VCNT range the period
is a cubic in the switched capacitance (binary weights of the trim code)
through codes 0, 2, 5 and 7. Between the ends the logarithm of the
frequency follows

.. math::

   \ln f = c + h \left( x + b (x^2 - 1) + k x (x^2 - 1) \right)

where x runs from -1 to 1 over 0.3 to 0.9 V, c and h are the centre and
half-span of each code's ends, and the bow b and the knee k are shared by
every code. The knee term carries the fall of the tuning gain at the top of
the range, where the VCNT transconductor leaves saturation. Both terms are
measured at code 7 and 0.5 V and at code 0 and 0.8 V. A law through the
tail current fitted worse (2.5 to 7 % over the same points). The
parameters of each corner are fitted by the model bench from one
transistor run of the extracted core in 14 segments (590 ns). Ten of them
are the fit points. The other four, codes 6, 3, 4 and 1 at 0.8, 0.7, 0.5
and 0.4 V, are held out, so the fit never sees them, nor code 4 at 0.6 V.
model/llapso_fit.toml holds the parameters (``make model-fit``). While EN
is high the Verilog-A model bounds its time step to 1/40 of its own period,
so a receiver-level run at a coarse step keeps the carrier's frequency. In
power-down the bound is relaxed a millionfold, so long sleeps cost few
steps (about 1000 for 1 us at a 1 ns step, pytest of the model alone).

The table below gives the model's rows over the five corners, from the
model bench in the final signoff run of signoff/llapso.toml (the README's
results table), on the extracted core. model_agreement compares the model
with a transistor run at code 4 and 0.6 V, model_heldout takes the worst of
the four held-out settings, with the model's figures from its own
Verilog-A run, and model_step compares the model at a 1 ns step with the
model at 10 ps.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Most
     - Worst corner and setting
   * - model_agreement
     - 2 %
     - 0.027 %
     - 0.51 %
     - ss_cold
   * - model_heldout
     - 2 %
     - 0.66 %
     - 1.75 %
     - ss_hot, code 1 at 0.4 V
   * - model_step
     - 0.1 %
     - 3.3e-5 %
     - 3.4e-4 %
     - ss_cold

At code 3 and 0.7 V at ss_cold, where the earlier parabola was 2.7 % off,
the model is within 0.98 % (807.8 MHz on the transistors, 799.8 MHz from
the model). Most of the error at code 1 comes from the cubic's
interpolation between codes 0 and 2. The fit does not use codes whose bits
0 and 2 differ, because a swap of those two trim bits (the planted fault
trim_swap_stage_a) must move model_agreement, which it does by 17.7 % at
tt. The model leaves out the supply current, the supply and temperature
within a corner, mismatch, phase noise, duty-cycle and antiphase errors,
the settling of the frequency after a VCNT or trim step (about 45 and
25 ns to 0.05 % on the transistors at ss_cold), the IBIAS dependence (the
pin is a 6.9 kOhm load), LO_N going high at EN, and the power-down
leakage.

8. Crossings of the ranges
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
     - 601
     - 1553
     - 828
     - 31.4
   * - ss, 70 C, 1.32 V, passives wcs
     - 536
     - 1374
     - 731
     - 25.4
   * - ff, 0 C, 1.08 V, passives bcs
     - 677
     - 1814
     - 1001
     - 18.3
   * - ff, 70 C, 1.08 V, passives bcs
     - 632
     - 1597
     - 891
     - 15.2
   * - ss, 70 C, 1.08 V, passives bcs
     - 497
     - 1257
     - 715
     - 16.7
   * - ff, 0 C, 1.32 V, passives wcs
     - 716
     - 1924
     - 1018
     - 32.8

Every crossing reaches both 860 and 880 MHz and starts within 33 ns, with
duty cycles of 49.96 to 50.32 %, antiphase errors below 0.02 deg and stage
nodes within 0.04 V of the rails at code 4. KICK settles within 0.2 mV of
VSS at every crossing. The runs are of the present bias block, with the
bias diode at the stage NMOS's size. The corners of the specification remain the worst
cases for the range rows (ss_hot for code 0 at 0.9 V, ff_cold for code 7
at 0.3 V), so no crossing was added as a row.
