.. ---------------------------------------------------------------------------
.. crossed.rst    the blocks at the crossings of the specification's ranges
.. ---------------------------------------------------------------------------

=================
Crossed corners
=================

1 What was run
==============

The locked corners pair slow transistors with slow passives, a low supply
and cold, and fast transistors with fast passives, a high supply and heat.
``make crossed`` runs each block's shortest bench once, outside CI, at the
crossings that the specification's ranges (1.5 to 1.95 V, -40 to 85 C, the
kit's process and passive corners) allow and the locked corners do not
reach. The corners are in ``sweeps/crossed.toml``; the locked corners are
unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and MIM
   * - ff_hot_low
     - ff
     - 1.5
     - 85
     - low
   * - ss_rc_low
     - ss
     - 1.5
     - -40
     - low
   * - ff_rc_high
     - ff
     - 1.95
     - 85
     - high
   * - sf_cold_low
     - sf
     - 1.5
     - -40
     - typical
   * - fs_cold_low
     - fs
     - 1.5
     - -40
     - typical
   * - sf_hot_high
     - sf
     - 1.95
     - 85
     - typical
   * - fs_hot_high
     - fs
     - 1.95
     - 85
     - typical

The benches are tune (the saw with its V-to-I stage, the comparator and the
reset logic), pm (the pump's currents, the oscillator's gain and the phase
margin), gate (the output gate), bias (start-up after EN and on a 1 us
supply ramp, from both states of the release flops) and match (the pump's
currents and the detector's reset pulse against the lock window), on the
nominal devices (``--samples 0``). The loop, wake and sleep benches, which
take 15 to 55 minutes of a core each, were not run at these corners, and
no mismatch was run there.

The run was ``make crossed CROSSED_JOBS=3`` on the circuits of commit
e4482d0, with the drawn saw's extracted netlist. The table below was
written by ``sweeps/crossed_table.py`` from the logs of that run; each
figure is the worst over the bench's cases at that corner.

2 Results
=========

.. list-table::
   :header-rows: 1

   * - Corner
     - PM (deg)
     - VCTRL at 16 MHz (V)
     - Reset pulse (ns)
     - Saw current (uA)
     - IB settling (ns)
     - RUN after IB (ns)
     - CLK at power-up (V)
     - Gate runts
     - Pump mismatch (%)
     - Window margin (ns)
     - Rows missed
   * - ff_hot_low
     - 49.2
     - 0.712
     - 4.68
     - 185.9
     - 45.1
     - 406.0
     - 0.084
     - 0
     - 0.55
     - 3.96
     - none
   * - ss_rc_low
     - 39.3
     - 0.736
     - 5.81
     - 130.4
     - 54.9
     - 642.7
     - 0.143
     - 0
     - 1.35
     - 4.52
     - loop_phase_margin
   * - ff_rc_high
     - 62.0
     - 1.020
     - 8.57
     - 141.2
     - 48.8
     - 401.9
     - 0.087
     - 0
     - 0.19
     - 5.65
     - none
   * - sf_cold_low
     - 56.7
     - 0.766
     - 7.35
     - 106.6
     - 51.4
     - 591.5
     - 0.119
     - 0
     - 0.92
     - 5.21
     - none
   * - fs_cold_low
     - 55.8
     - 0.814
     - 6.45
     - 106.7
     - 85.2
     - 116.3
     - 0.146
     - 0
     - 0.95
     - 6.47
     - none
   * - sf_hot_high
     - 58.4
     - 0.865
     - 7.52
     - 164.5
     - 45.8
     - 404.9
     - 0.081
     - 0
     - 0.19
     - 3.94
     - none
   * - fs_hot_high
     - 57.9
     - 0.902
     - 6.61
     - 164.1
     - 46.4
     - 404.4
     - 0.099
     - 0
     - 0.38
     - 4.88
     - none

Limits: phase margin at least 45 deg, VCTRL at 16 MHz 0.45 to 1.05 V, IB
settled within 100 ns, RUN at least 0 ns after IB settles, CLK at most
0.2 V at power-up, no gate runt, pump mismatch at most 3 % (own row, here
on nominal devices) and window margin at least 1.5 ns. The reset pulse and
the saw's current carry no limit.

3 What failed
=============

**Phase margin at ss_rc_low: 39.3 deg against 45.** The oscillator's gain
at the lock voltage is 71.9 MHz/V there, against 24.0 at slow and 35.3 at
fast (the pm runs of the CI run of commit e2973a2), so the loop crosses
unity gain at 828 kHz instead of 261 to 532 kHz. At that crossover the
detector's sampling delay of half a reference period alone costs
180 x 0.828 MHz x 250 ns = 37 deg, and the filter's zero at 80 kHz and pole
at 6.1 MHz leave 84.5 - 7.7 - 37.3 = 39.5 deg, as measured.

The gain is high because the period is set by R_TH times C_R and tuned by
adding a current to the ramp. At lock the ramp current is about C_R times
the threshold drop (2 IB R_TH, a fixed voltage) times 16 MHz, while the
pair's transconductance is about 1/R_S, so the oscillator's gain scales
about as 1/(R_S C_R). The pump's current (IB, about a fixed voltage over
a resistor) times R_F does not depend on the resistor corner, so the loop
gain scales about as 1/(R C) too. ss_rc_low has the low resistors and the
low MIM, and its oscillator runs at 20.0 MHz at VCTRL = VREF, so the loop
holds VCTRL 79 mV below VREF where the ramp current is smallest. Its gain
is 3.0 times that of slow, which differs from it only in the passives.

The mend and its attempts are in doc/attempts.rst, section 5, and the row
stands in ``signoff/pending`` until one is taken into the tree.

**Close to a limit, met.**

- ff_rc_high: VCTRL at 16 MHz is 1.020 V against a 1.05 V maximum. Over
  30 mismatch samples at slow, the tuning row spread 0.10 V
  (doc/attempts.rst, section 2), so under mismatch this crossing would
  likely cross 1.05 V; no mismatch was run there.
- fs_cold_low: IB settles in 85.2 ns against 100 ns, and RUN rises 116.3 ns
  after it, the smallest gap of all corners (401 to 643 ns elsewhere).

Every other row held at every crossing, with no runt at the gate and a
window margin of at least 3.94 ns.
