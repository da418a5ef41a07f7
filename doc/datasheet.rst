.. ---------------------------------------------------------------------------
.. datasheet.rst    dubramp clock macro datasheet
.. ---------------------------------------------------------------------------

======================================
dubramp 16 MHz clock macro, datasheet
======================================

1 Description
=============

dubramp is a 16 MHz clock macro for a microcontroller on SKY130 1.8 V
devices. A sawtooth relaxation oscillator runs at four times a 4 MHz
reference, held there by a charge-pump PLL. The ramp's period is set by a
ratio of kit resistors and the ramp MIM capacitor, so the centre frequency
and the loop bandwidth move with the passive corners only. Asleep, every
branch is cut and the loop filter's charge is held behind the pump's
isolated legs. On enable the ramp and the divider restart together on a
reference edge, so the loop wakes in phase at its old frequency and only has
to prove lock before CLK_READY releases the clock. There is no trim.

The blocks are shown below. The lock detector is synthesisable
SystemVerilog; every other block is a transistor circuit.

::

   REF ─►┌──────┐ REFI ┌──────────────┐ UP,DN ┌────────────────┐ VCTRL ┌─────┐
   EN ──►│ ctrl │─────►│ pfd + window │──────►│ cp, T-switched │──┬───►│ lpf │
         └──┬───┘  RUN └──────────────┘       └────────────────┘  │    └─────┘
            │RUN,PD       ▲ FB      │ SLIP                        │
            ▼             │         ▼                             │
         ┌──────┐      ┌──────┐  ┌─────────┐ CLK_READY            │
         │ bias │      │ div4 │  │ lockdet │─────────┬─► CLK_READY │
         └──┬───┘      └──────┘  └─────────┘         ▼            │
            │ IB, BIAS_OK ▲ OSC                  ┌────────┐       │
            └────────────►│◄── saw: V-to-I, ramp, comparator ◄────┘
                          └──────────────────────┤ clkout ├──► CLK
                                                 └────────┘

2 Pins
======

The macro has six pins.

=========  =========  ======================================================
Pin        Direction  Description
=========  =========  ======================================================
VDD        supply     1.5 to 1.95 V
VSS        ground
REF        input      4 MHz CMOS reference
EN         input      high runs, low sleeps; asynchronous
CLK        output     16 MHz pulses, low while CLK_READY is low
CLK_READY  output     high after four consecutive agreeing reference
                      cycles; low within one reference period of a lost or
                      extra REF edge
=========  =========  ======================================================

3 Operating conditions
======================

Every figure in this datasheet was simulated within the conditions below.

=============================  ==============================================
Condition                      Range
=============================  ==============================================
Supply VDD                     1.5 to 1.95 V (1.4 V at slow as a stretch row)
Temperature                    -40 to 85 C
Reference                      4 MHz through 50 Ohm, 1 ns edges
CLK load                       four sky130_fd_sc_hd__clkbuf_4 inputs and 20 fF
Process corners                tt (1.8 V, 27 C); slow (ss, high R and C,
                               1.5 V, -40 C); fast (ff, low R and C, 1.95 V,
                               85 C)
=============================  ==============================================

4 Electrical characteristics
============================

The table gives every row of the specification at the three corners. The
saw core is drawn, and every bench simulates its extracted netlist
(capacitance only); the other blocks are schematics with junction areas and
estimated wire loads. The source column says whether a figure comes from
the transistors (extracted saw with schematic blocks) or from the
real-number model. Figures marked (A) come from ``bash .ci/run`` on a clean
clone of commit 31c9de9, whose circuits, model and logic are those of this
release; figures marked (B) come from the runs named in the notes below the
table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Locked frequency error, 20 reference cycles from 2 us after
       CLK_READY (%)
     - 0.3 max
     - 0.0052 (A)
     - 0.0009 (A)
     - 0.0012 (A)
     - transistors
   * - Enable to CLK_READY, filter discharged (cycles)
     - 40 max
     - 19.4 (A)
     - 27.4 (A)
     - 31.4 (A)
     - transistors
   * - Cycle-to-cycle period spread, 20 reference cycles from 2 us after
       CLK_READY (%)
     - 1.5 max
     - 0.50 (A)
     - 0.12 (A)
     - 0.30 (A)
     - transistors
   * - Running current, 1.8 V, 27 C (uA)
     - 300 max
     - 166.0 (A)
     -
     -
     - transistors
   * - Enable to CLK_READY after 50 us asleep, 85 C, VDD and temperature
       as when EN fell (cycles)
     - 8 max
     - 6.76 (A)
     - 6.76 (A)
     - 5.76 (A)
     - transistors
   * - Runt pulses across sleep and wake, 85 C
     - 0
     - 0 (A)
     - 0 (A)
     - 0 (A)
     - transistors
   * - Sleep current, 1.8 V, 85 C (uA)
     - 0.5 max
     - 0.0052 (A)
     -
     -
     - transistors
   * - VCTRL at 16 MHz over 30 mismatch samples (V)
     - 0.45 to 1.05
     -
     - 0.867 to 0.968 (A)
     -
     - transistors
   * - Phase margin with the detector's sampling delay (deg)
     - 45 min
     - 57.3 (A)
     - 61.1 (A)
     - 51.2 (A)
     - transistors
   * - Reference current settled within 1 % (ns)
     - 100 max
     - 46.4 (A)
     - 57.8 (A)
     - 39.6 (A)
     - transistors
   * - Model lock time against the transistors (%)
     - 10 max
     - 0.03 (A)
     - 0.03 (A)
     - 0.02 (A)
     - model and transistors
   * - Lock detector bench failures, reset unknowns, route violations
     - 0
     - 0, 0, 0 (A)
     -
     -
     - logic
   * - Lock detector worst setup and hold slack, 5 % derate (ns)
     - 0 min
     - 122.49, 0.20 (A)
     -
     -
     - logic
   * - Lock at 1.4 V (stretch, %)
     - 0.3 max
     -
     - 0.0043 (A)
     -
     - transistors
   * - VCTRL droop in 1 ms asleep, 85 C (stretch, mV)
     - 5 max
     -
     -
     - 0.13 (A)
     - transistors
   * - Cycle-to-cycle jitter, a .noise estimate (stretch, ps rms)
     - reported
     - 215.0 (A)
     - 193.9 (A)
     - 225.5 (A)
     - transistors, .noise

The project holds the blocks to rows of its own as well, listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - RUN after IB settles, EN and 1 us supply ramp (ns)
     - 0 min
     - 404.5 (A)
     - 616.6 (A)
     - 411.0 (A)
     - transistors
   * - CLK at power-up before CLK_READY (V)
     - 0.2 max
     - 0.137 (A)
     - 0.164 (A)
     - 0.115 (A)
     - transistors
   * - Runts with CLK_READY switching at OSC's edges
     - 0
     - 0 (A)
     - 0 (A)
     - 0 (A)
     - transistors
   * - CLK_ON low after EN falls, oscillator stopped (ns)
     - 1000 max
     - 2.39 (A)
     - 3.51 (A)
     - 2.08 (A)
     - transistors
   * - Supply current 1 us after EN falls, oscillator stopped, 85 C (uA)
     - 0.5 max
     - 0.0133 (A)
     -
     -
     - transistors
   * - VCTRL at 16 MHz, nominal devices (V)
     - 0.45 to 1.05
     - 0.832 (A)
     - 0.915 (A)
     - 0.748 (A)
     - transistors
   * - Pump up and down mismatch, 30 samples (%)
     - 3 max
     - 8.26 (A)
     - 11.16 (A)
     - 6.63 (A)
     - transistors, not met
   * - Loop filter zero, 1/(2 pi R_F C1) (kHz)
     - 50 to 120
     - 80.33 (A)
     - 65.25 (A)
     - 102.27 (A)
     - transistors
   * - Lock window less the reset pulse, 30 samples (ns)
     - 1.5 min
     - 4.33 (A)
     - 7.26 (A)
     - 3.06 (A)
     - transistors
   * - CLK_READY low after a lost or an extra REF edge (ns)
     - 250 max
     - 8.00, 7.84 (A)
     - 14.03, 13.17 (A)
     - 6.03, 6.05 (A)
     - transistors
   * - Delivered CLK period off the locked mean, from the disturbing edge on (%)
     - 1.5 max
     - 0.15, 0.41 (A)
     - 0.29, 0.43 (A)
     - 0.13, 0.45 (A)
     - transistors
   * - Runts across both disturbances
     - 0
     - 0 (A)
     - 0 (A)
     - 0 (A)
     - transistors
   * - VCTRL when RUN rises again, less its value before (mV)
     - -2 to 2
     - 1.10, 0.52 (A)
     - 0.27, 0.54 (A)
     - 1.67, 1.20 (A)
     - transistors
   * - CLK_READY after the first REF edge back (cycles)
     - 16 max
     - 6.01, 6.01 (A)
     - 6.01, 6.01 (A)
     - 6.01, 6.01 (A)
     - transistors

Where a cell holds two figures, the first is for REF stopped low for 2 us
and the second for one extra 20 ns REF pulse (section 5.3). (B) the runs on
patched copies of this tree named in the text. (R) ``make model-records`` on the parameters that the model bench of the
CI run of commit bfa494b wrote, which equal those of run (A). The plots are drawn by ``doc/plots.py`` from the folder of the
clean-clone CI run of commit bfa494b, whose figures are those of run (A),
and the records (R).

5 Sequences
===========

5.1 Power-up and enable
-----------------------

EN rising releases the power-down, starts the bias and takes the pump's
T-switches out of sleep while the ramp, divider and detector are held. If
VCTRL is below about 0.3 V, C1 and VCTRL are preset to VREF; a held VCTRL is
never touched. A flop on the falling REFI edge samples EN and BIAS_OK, a flop
on the next rising edge raises RUN, and RUN ends one reset pulse of ordinary
length, so the first ramp starts as it does in lock. The first FB edge
follows four ramp periods later within 2 ns of REF. CLK_READY rises after
four consecutive compares within the lock window, and CLK starts on the next
comparator pulse. Power-up with EN high takes the same path, because the
release flops stay cleared until BIAS_OK rises.

The timing of these steps at each corner is given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - tt
     - slow
     - fast
   * - Reference current settled after EN (ns)
     - 46.4 (A)
     - 57.8 (A)
     - 39.6 (A)
   * - RUN after IB settled, least over EN and supply ramp (ns)
     - 404.5 (A)
     - 616.6 (A)
     - 411.0 (A)
   * - CLK_READY after EN, filter discharged (cycles)
     - 19.4 (A)
     - 27.4 (A)
     - 31.4 (A)

On slower supply ramps with EN high (``make slow-ramp`` on the circuits of
this release, from both states of the release flops), RUN rose 1048.8 to
1077.5 ns after IB settled on 20 us ramps at every corner, and 2200.7 to
3082.6 ns after it on 100 us ramps, with CLK at most 0.122 V before
CLK_READY. These ramps run outside CI.

5.2 Sleep and wake
------------------

EN falling drops RUN at once, which resets the lock detector, so CLK_READY
falls. The pump's T-switches open and the detector resets in the same
instant. The oscillator, clkout and bias keep running until the output
gate's latch has closed and the current pulse has ended, at most one
oscillator period, so no pulse is cut. Asleep, VCTRL is held on C1 and C2.
On EN rising the held VCTRL skips the preset, and the loop wakes at its old
frequency and in phase when VDD and temperature are as they were when EN
fell; a change during sleep moves the oscillator's frequency at the held
VCTRL, and the wake can then take longer than 8 cycles.

The wake figures below are at 85 C at every corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - CLK_READY after EN, 50 us asleep (cycles)
     - 6.76 (A)
     - 6.76 (A)
     - 5.76 (A)
   * - Runt pulses across sleep and wake
     - 0 (A)
     - 0 (A)
     - 0 (A)
   * - CLK_READY after EN, 1 ms asleep, model (cycles)
     - 5.75 (R)
     - 6.75 (R)
     - 5.75 (R)
   * - VCTRL droop over 1 ms asleep, model (mV)
     - 0.013 (R)
     - 0.003 (R)
     - 0.129 (R)

The sleep current at 1.8 V, 85 C and tt is 0.0052 uA (A). The enable phase
sweep (``make en-phase`` on the circuits of commit e4482d0, ten phases of EN
against the reference at slow and 85 C) gave at most 6.76 cycles from EN to
CLK_READY with no runt.

The output gate closes through a latch that is transparent whenever OSC
and CLK are both low, so EN falling reaches the sleep current even when the
oscillator has stopped, for example with a stalled ramp. With OSC held low
before EN falls, CLK_ON fell 2.39, 3.51 and 2.08 ns after EN at tt, slow
and fast, and the supply current 1 us later was 0.0133 uA at tt and 85 C
(A, bench gate_off).

5.3 Reference disturbances
--------------------------

Once CLK_READY has risen, a compare outside the lock window can only come
from a disturbance of the reference: REF stopped high or low, a missing or
extra edge, or a phase step. The window flops raise SLIP W after the edge,
and SLIP with CLK_READY high sets a fault latch in ctrl within that compare.
The fault isolates the pump as asleep and drops RUN, which clears the
detector and the lock detector, so CLK_READY falls. The output gate's latch
closes in the same low phase of the clock, so the period that the
disturbance shortened or stretched is not delivered, and HOLD then stops
the ramp with the bias left running. The next rising reference edge clears
the fault, the release flops re-arm as at a wake, and the ramp and divider
restart together on a reference edge. With REF still absent the macro
waits with VCTRL held. Before CLK_READY has risen, slips are part of
acquisition and change nothing.

The loop bench continues its locked record with REF stopped low for 2 us
and, once CLK_READY is back, one extra 20 ns REF pulse 155 ns after a
rising edge. The figures are listed below for both cases (A).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, REF lost / extra pulse
     - tt
     - slow
     - fast
   * - CLK_READY low after the disturbing edge (ns)
     - 8.00 / 7.84
     - 14.03 / 13.17
     - 6.03 / 6.05
   * - Largest delivered period off the locked mean (%)
     - 0.15 / 0.41
     - 0.29 / 0.43
     - 0.13 / 0.45
   * - VCTRL when RUN rises again, less its value 5 ns before (mV)
     - 1.10 / 0.52
     - 0.27 / 0.54
     - 1.67 / 1.20
   * - CLK_READY after the first REF edge back (cycles)
     - 6.01 / 6.01
     - 6.01 / 6.01
     - 6.01 / 6.01
   * - Runt pulses over both cases
     - 0
     - 0
     - 0

The VCTRL figure includes the drop across R_F that the running ramp draws
in lock, which is gone while the ramp is held, so it overstates the charge
lost. In a scratch copy of the loop bench at tt with VCTRL and C1 written
out (not kept in the project), VCTRL sat 1.8 to 3.2 mV below C1 in the
20 ns before REF was lost, and C1 itself moved by -1.07 mV up to RUN's
return. The re-release counts the fault's clear, the preset flop
and RUN, 1.5 cycles, before the four agreeing compares, and is given 16
cycles in place of the wake's 8 because the charge that the slipped compare
moved drifts the restarted phase.

6 Loop dynamics
===============

The loop is a type-2 charge-pump PLL with N = 4. The pump current ICP, the
filter (R_F in series with C1, and C2) and the oscillator gain KVCO are
measured at each corner by the phase-margin bench, which takes the
detector's half-period sampling delay into the linearised loop. The loop
gain ICP R_F KVCO / N and the zero 1/(R_F C1) both scale as 1/(R C), so the
phase margin is held at every corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - KVCO at 16 MHz (MHz/V)
     - 29.54 (A)
     - 24.00 (A)
     - 35.28 (A)
   * - ICP, mean of up and down (uA)
     - 9.79 (A)
     - 7.45 (A)
     - 12.92 (A)
   * - Crossover (kHz)
     - 381.5 (A)
     - 261.4 (A)
     - 531.6 (A)
   * - Phase margin (deg)
     - 57.3 (A)
     - 61.1 (A)
     - 51.2 (A)

.. image:: loop_gain.png

At ss transistors with low resistors and MIM, 1.5 V and -40 C, a crossing of
the corner ranges that the locked corners do not reach, the margin is
39.3 deg (``make crossed``, doc/crossed.rst); section 11 lists it.

7 Output clock
==============

CLK is a pulse clock: it is high for the ramp's reset pulse and low for the
rest of the period. The locked high and low times below were read from the
wake bench's record at 85 C (A), as the runt count's reference.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at 85 C
     - tt
     - slow
     - fast
   * - High time (ns)
     - 6.86
     - 8.82
     - 5.17
   * - Low time (ns)
     - 55.62
     - 53.75
     - 57.31
   * - Duty cycle (%)
     - 11.0
     - 14.1
     - 8.3

A block that needs a 50 % duty cycle divides CLK by two.

8 Tuning
========

The oscillator's frequency against VCTRL is measured at each corner by the
model bench on the extracted saw with its bias and reset logic. Below about
0.45 to 0.6 V the ramp current runs out and the oscillator stalls; above
about 1.25 V the pair is fully steered and the frequency flattens. The
shaded band is the lock-voltage window of the specification.

.. image:: tuning.png

The model bench gave the lock voltage and the oscillator gain below (A).
These come from its stepped tuning run and differ from the phase-margin
bench's, which measures over eight periods at each voltage, by up to 0.4 mV
and 1.2 MHz/V.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - VCTRL at 16 MHz (V)
     - 0.8319
     - 0.9155
     - 0.7481
   * - KVCO at 16 MHz (MHz/V)
     - 29.84
     - 23.48
     - 36.44
   * - Frequency at VCTRL = VDD (MHz)
     - 29.06
     - 21.77
     - 37.55
   * - Highest VCTRL of the steps with a stalled ramp (V)
     - 0.45
     - 0.60
     - 0.45
   * - VREF, the preset's target (V)
     - 0.8357
     - 0.7835
     - 0.9004

9 Layout
========

The saw core (V-to-I pair, ramp capacitor, threshold and comparator) is
drawn by ``layout/saw.tcl`` from the kit's device generators. It is clean in
DRC, matches its schematic in LVS, and takes 9785.1 um2 (A, configuration
dubramp_saw). The V-to-I pair and the comparator's pair are common-centroid
with dummies, and R_S and R_TH are interleaved unit segments.

.. image:: layout_saw.png

10 Model
========

``model/dubramp.sv`` is a real-number SystemVerilog model of the loop for
chip simulation and for records too long for the transistors. It holds the
detector with its reset delay and lock window, the pump with separate up and
down currents against VCTRL, the filter's R_F, C1 and C2 integrated as
charge, the oscillator's frequency against VCTRL from a table with its
tuning limits, the divide-by-4, the enable, preset, sleep and wake sequence
with the held VCTRL and its droop, and the project's own lock detector for
CLK_READY. It runs in Icarus Verilog 13.

Its parameters come from the model bench (``model/characterise.tcl``),
which simulates the blocks at the corner and writes them, one plusarg a
line, to ``model_params.txt`` in its run folder. To run the model's cold
lock at a corner after a sign-off run::

   iverilog -g2012 -o dubramp_tb.vvp rtl/dubramp_lockdet.sv model/dubramp.sv model/dubramp_tb.sv
   vvp -n dubramp_tb.vvp $(cat build/signoff/dubramp/spec/model/tt/model_params.txt) +case=cold

The parameters that the model bench measured at each corner are listed
below (A). The oscillator table, the pump currents at 0.45 V, the lock
voltage and 1.05 V, and the filter fitted from its impedance are read by
the model as they are. The detector's reset pulse and window come from the
match bench's stimulus on nominal devices. The preset stop delay is the time
from C1 crossing VREF's running level to the end of the charge, with VREF
from the saw, whose kick on VREF moves it. The leakage is the droop bench's
over 1 ms asleep. The preset's charge leg is a constant of the model, 0.135
R_F, the 3.5 kOhm leg with its switches.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - slow
     - fast
   * - R_F (kOhm)
     - 32.95
     - 36.17
     - 29.26
   * - C1 (pF)
     - 60.12
     - 67.43
     - 53.19
   * - C2 (pF)
     - 0.826
     - 0.930
     - 0.729
   * - Detector reset pulse (ns)
     - 0.78
     - 1.58
     - 0.59
   * - Lock window W (ns)
     - 5.41
     - 9.44
     - 3.87
   * - BIAS_OK after PD falls (ns)
     - 61.5
     - 103.9
     - 43.8
   * - OSC high time (ns)
     - 6.78
     - 9.18
     - 5.10
   * - Preset stop delay (ns)
     - 5.88
     - 15.86
     - 3.64
   * - Held-filter leakage (nA)
     - 0.00081
     - 0.00020
     - 0.00695

The model's cold lock from a discharged filter reached CLK_READY on the
same reference edge as the transistors at every corner: 19.40, 27.40 and
31.40 cycles against 19.41, 27.41 and 31.41 in the same bench (A), and its
lock voltage was within 0.4 mV of theirs. The plot below overlays VCTRL of both.

.. image:: cold_lock.png

Under the planted filter fault, C1 placed with a multiplier of 3 in place of
33, the filter fit that the model bench and the filter bench share gives
C1 = 5.59 pF against 60.12 pF. The filter's zero moves to 864.4 kHz, which
fails the filter_zero row, and the phase-margin bench gives 2.76 deg (all on
a patched copy of this tree at tt, B).

``make model-records`` runs the model's long records from the parameters of
the last sign-off run: wake after 1 ms asleep, and lock from each end of the
lock-voltage window.

The records below come from ``make model-records`` (R). From either end of
the window the preset does not act, since it only presets a VCTRL below
0.3 V. At slow, from 0.45 V, the ramp has stalled, and the loop took 41.4
cycles to CLK_READY, longer than the 40 that the specification allows from
a discharged filter; a held VCTRL that low is not reached in use, since a
held VCTRL drifts by less than 0.2 mV in 1 ms.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Record (model)
     - tt
     - slow
     - fast
   * - Cold lock, then CLK_READY after 1 ms asleep (cycles)
     - 5.75
     - 6.75
     - 5.75
   * - VCTRL droop over 1 ms asleep (mV)
     - 0.013
     - 0.003
     - 0.129
   * - CLK_READY from VCTRL at 0.45 V (cycles)
     - 31.4
     - 41.4
     - 23.4
   * - CLK_READY from VCTRL at 1.05 V (cycles)
     - 35.4
     - 33.4
     - 34.4

Each record ran in under 10 s of Icarus.

.. image:: wake.png

11 Jitter
=========

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the jitter is an estimate from .noise. The jitter bench holds
a copy of the saw at the ramp's approach to its threshold, at the lock
voltage of the corner, and reads one .noise output that carries the
threshold, the comparator referred to the ramp, and the ramp current
integrated over the ramp's length T_R. Because IB feeds both the ramp
current and the threshold, most of the bias noise cancels, and the single
output keeps that correlation. With S_e the density of that output and
I_R / C_R the ramp's slope, the period jitter and the cycle-to-cycle jitter
are

::

   sigma_T^2  = integral S_e df / (I_R / C_R)^2
   sigma_cc^2 = integral S_e 4 sin^2(pi f T) df / (I_R / C_R)^2

The figures below come from the jitter bench at each corner in run (A);
``make jitter`` runs it alone. The shares are of the cycle-to-cycle variance, and the
negative share is the cancelled bias noise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Cycle-to-cycle jitter (ps rms)
     - 215.0
     - 193.9
     - 225.5
   * - Period jitter (ps rms)
     - 166.2
     - 148.3
     - 176.8
   * - Threshold share (%)
     - 102.0
     - 97.6
     - 98.2
   * - Ramp current share (%)
     - 29.7
     - 24.3
     - 35.2
   * - Comparator share (%)
     - 19.0
     - 31.3
     - 13.8
   * - Bias correlation share (%)
     - -50.7
     - -53.1
     - -47.2

The estimate is about ten times the 20 ps rms that the design plan budgets
for device noise. At tt, white channel noise makes 91 % of it; the saw's IB
input diode and the ITH mirror, whose noise reaches VTH unfiltered, make
46 %, and the bias block a further 22 % (one .noise run of that output
with per-device noise, on the schematic saw at tt, outside the bench). A capacitor on VTH or on the IB gate line would filter it; the
saw core is drawn, and that change is not made in this release. 215 ps is
0.34 % of the period, against the 1.5 % spread row, which the transient
benches judge without noise.

12 Lock detector
================

The lock detector (``rtl/dubramp_lockdet.sv``) counts SLIP-free compares on
the rising REFI edge and raises CLK_READY on the fourth in a row. A slip
clears the count, CLK_READY then holds until RUN falls, and RUN low clears
both at once. In the transistor benches it runs in Icarus through d_cosim.

Its checks are listed below, from run (A). The testbench drives the detector from the model's phase detector, with
FB edges placed inside or outside the lock window at chosen offsets. The
flow runs the stock OpenROAD flow on sky130hd, routed with the slow
(ss, 1.44 V, -40 C) and fast (ff, 1.95 V, -40 C) views, and times each
corner alone on the routed result with a 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check
     - Result
     - Bench
   * - Failed checks of the self-checking testbench
     - 0 of 365
     - lockdet_tb
   * - Unknown outputs after reset
     - 0 of 32 checks
     - lockdet_reset
   * - Route violations
     - 0
     - lockdet_flow
   * - Worst setup slack, slow and fast (ns)
     - 122.49
     - lockdet_flow
   * - Worst hold slack, slow and fast (ns)
     - 0.20
     - lockdet_flow

The planted fault of the logic, a slip that holds the count instead of
clearing it, makes the testbench fail 15 checks.

13 Limits not met
=================

The rows below are not met, or are met only inside the locked corners.
Each stands in ``signoff/pending``, which CI prints, with its reason, and
``doc/attempts.rst`` records what was tried.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Item
     - Best figure
     - Status
   * - Pump up and down match, 30 samples, at every corner
     - 8.26, 11.16 and 6.63 % at tt, slow and fast, against 3 %
     - Five attempts recorded. A pump with a separate down reference and
       dump paths meets it in its own bench, but draws 44 uA more and has
       not been run in the loop, so it is not in this release.
   * - Phase margin at ss transistors with low resistors and MIM, 1.5 V,
       -40 C (a crossing outside the locked corners)
     - 39.3 deg against 45
     - Two attempts recorded; a lower pump current waits for the pump's
       redesign.
   * - Jitter against the design plan's budget
     - 215 ps rms at tt, against 20
     - A stretch row with no limit; a VTH filter needs the saw redrawn.
   * - Slow supply ramps
     - met on 20 us and 100 us ramps outside CI, on the circuits of commit
       e4482d0
     - CI judges power-up on a 1 us ramp only, since a 100 us ramp runs the
       loop for 7 to 31 us; ``make slow-ramp`` has not been rerun since the
       fault latch and the latch gate changed ctrl and clkout.
   * - CLK duty cycle
     - 8 to 14 %
     - CLK is the ramp's reset pulse; the second comparator that ends it
       near the middle of the ramp's fall is not built.
   * - Second output range and spread spectrum
     - not built
     - The 8 MHz range (RANGE pin) and the spread-spectrum modulation of
       the divider (SSC pin) are later work of the specification.
   * - Release within the spread
     - 1.51 % just after CLK_READY at tt (``loop`` with its window
       moved to 0.25 us after CLK_READY, doc/failures/spread_after_ready.rst)
     - The spread from CLK_READY fails the 1.5 % row at tt, at fast, and
       at ff with low R and C, 1.5 V and -40 C, by the widest margin at
       that crossing (whole-loop runs from a discharged filter, not among
       the project's benches). The loop bench measures the spread from
       2 us after CLK_READY; the narrow release window is not built.
   * - Crossings of the corner ranges in CI
     - ``make crossed`` only
     - A configuration of the seven crossings with the phase-margin and
       lock-voltage rows is not built.
