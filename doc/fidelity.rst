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
script is a design aid, outside CI. The saved outputs are UP, DN, FB, the
divider's first stage, SLIP, the slip fault latch and its acknowledge flop,
and the output gate's latch.

The run was ``make -j2 fidelity`` on commit bfa494b, whose circuits are
those of this release, with the drawn saw's extracted netlist, at nice 19
beside two CI runs. In
that run the loop at slow stopped at a check of its own, which then
allowed no margin between the last saved point and its last stop
(doc/failures/loop_record_restart.rst). With the check given 10 ns, the
loop at slow was rerun alone with the same derived configuration, ``signoff
sim ... loop --corner slow --at vdd=1.5``, on commit 31c9de9. The CI
figures are those of ``bash .ci/run`` on a clean clone of commit 69cf902,
whose circuits are the same.

2 Results
=========

The lock figures of the loop bench, with fidelity's settings and then
CI's, are listed below.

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
     - 0.0053 / 0.0052
     - 0.501 / 0.496
     - 0.83182 / 0.83185
     - 0
   * - loop slow
     - 27.408 / 27.408
     - 0.0010 / 0.0009
     - 0.122 / 0.117
     - 0.91581 / 0.91577
     - 0
   * - loop fast
     - 31.406 / 31.406
     - 0.0012 / 0.0012
     - 0.304 / 0.304
     - 0.74828 / 0.74828
     - 0
   * - loop slow, 1.4 V
     - 28.409 / 28.409
     - 0.0046 / 0.0043
     - 0.192 / 0.178
     - 0.91516 / 0.91519
     - 0

The reference disturbances that continue the loop's record are listed
below, REF lost and then the extra pulse in each cell.

.. list-table::
   :header-rows: 1

   * - Run (fidelity / CI)
     - CLK_READY low (ns)
     - Period off the mean (%)
     - VCTRL held (mV)
     - CLK_READY back (cycles)
     - Runts
   * - loop tt
     - 8.00, 7.84 / 8.00, 7.84
     - 0.18, 0.41 / 0.15, 0.41
     - 1.10, 0.52 / 1.10, 0.52
     - 6.01, 6.01 / 6.01, 6.01
     - 0 / 0
   * - loop slow
     - 14.05, 13.17 / 14.03, 13.17
     - 0.27, 0.43 / 0.29, 0.43
     - 0.27, 0.54 / 0.27, 0.54
     - 6.01, 6.01 / 6.01, 6.01
     - 0 / 0
   * - loop fast
     - 6.03, 6.05 / 6.03, 6.05
     - 0.11, 0.35 / 0.13, 0.45
     - 1.67, 0.85 / 1.67, 1.20
     - 6.01, 6.01 / 6.01, 6.01
     - 0 / 0

The wake bench at fast and 85 C gave, with fidelity's settings and then CI's:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fidelity
     - CI
   * - CLK_READY before sleep (cycles)
     - 6.406
     - 6.406
   * - VCTRL step at sleep entry (mV)
     - 3.153
     - 3.153
   * - VCTRL step at wake (mV)
     - -0.146
     - -0.146
   * - CLK_READY after 50 us asleep (cycles)
     - 5.756
     - 5.756
   * - Runt pulses
     - 0
     - 0
   * - Flop edges without cause
     - 0
     - not searched

The targets were CLK_READY within one cycle of CI's, every other figure
within its limit in both, the lock voltage within 2 mV of CI's, and no flop
edge without a cause.

Every target held. CLK_READY moved by at most 0.00003 cycles, the lock
voltage by at most 0.04 mV (slow), the frequency error by at most 0.0003 %
and the period spread by at most 0.014 % of the period. In the
disturbances, CLK_READY fell within 0.02 ns of CI's, every re-release came
on the same reference edge, and the largest differences were at fast after
the extra pulse: 0.36 mV in the VCTRL figure (0.85 against 1.20 mV) and
0.10 % in the period figure, both well inside their rows. No saved flop or
latch output changed state without a cause in any record, so the CI
settings stand. The CI records keep no flop outputs, so the search ran on
the fidelity records only.
