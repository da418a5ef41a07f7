.. ---------------------------------------------------------------------------
.. fidelity.rst    the loop and wake benches with a tighter charge tolerance
.. ---------------------------------------------------------------------------

====================
Simulator fidelity
====================

1 What was run
==============

Every bench runs with ``method=gear chgtol=1e-15 klu`` (the configuration's
``[spice] options``) and a 2 ns step limit in the loop and wake benches. A
figure counts only if it holds when those settings are tightened, and a
flop that changes state with no clock or clear edge is a simulation fault.
``make fidelity`` reruns the loop bench at every corner (with the stretch
case at 1.4 V) and the wake bench at fast with ``chgtol=1e-16``, everything
else as in CI, saves the flop outputs with their clocks and clears, and runs
``edges_without_cause.py`` from the shared tools on each record. That
script is a design aid, outside CI.

The run was ``make -j2 fidelity`` on the circuits of commit e4482d0,
with the drawn saw's extracted netlist, sharing the machine with the
crossed-corner and slow-ramp runs. The CI figures are those of
``bash .ci/run`` on a clean clone of commit e2973a2, whose circuits are the
same.

2 Results
=========

.. list-table::
   :header-rows: 1

   * - Run (fidelity / CI)
     - CLK_READY (cycles)
     - Frequency error (%)
     - Period spread (%)
     - Lock voltage (V)
     - Flop edges without cause (fidelity)
   * - loop tt
     - 19.406 / 19.406
     - 0.0052 / 0.0052
     - 0.502 / 0.507
     - 0.83183 / 0.83184
     - 0
   * - loop slow
     - 27.408 / 27.408
     - 0.0012 / 0.0011
     - 0.110 / 0.115
     - 0.91581 / 0.91577
     - 0
   * - loop fast
     - 31.405 / 31.405
     - 0.0012 / 0.0012
     - 0.320 / 0.320
     - 0.74828 / 0.74827
     - 0
   * - loop slow, 1.4 V
     - 28.408 / 28.408
     - 0.0047 / 0.0044
     - 0.195 / 0.187
     - 0.91515 / 0.91519
     - 0

The wake bench at fast and 85 C gave, with fidelity's settings and then CI's:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fidelity
     - CI
   * - CLK_READY before sleep (cycles)
     - 31.405
     - 31.405
   * - VCTRL step at sleep entry (mV)
     - 3.132
     - 3.132
   * - VCTRL step at wake (mV)
     - -0.146
     - -0.146
   * - CLK_READY after 50 us asleep (cycles)
     - 5.755
     - 5.755
   * - Runt pulses
     - 0
     - 0
   * - Flop edges without cause
     - 0
     - not searched

The targets were CLK_READY within one cycle of CI's, the frequency error
and the period spread both within their limits, the lock voltage within
2 mV of CI's, and no flop edge without a cause.

Every target held. CLK_READY moved by at most 0.00003 cycles, the lock
voltage by at most 0.044 mV (slow), the frequency error by at most
0.0003 % and the period spread by at most 0.008 % of the period, and
no saved flop output (UP, DN, FB, the divider's first stage and SLIP)
changed state without a clock or clear edge in any record, so the CI
settings stand. The CI records keep no flop outputs, so the search ran on
the fidelity records only.

Each run took 63 to 78 minutes of wall time, with eight to eleven
simulations sharing the eight cores; the derived configuration allows
240 minutes.
