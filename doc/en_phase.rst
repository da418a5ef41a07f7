.. ---------------------------------------------------------------------------
.. en_phase.rst    wake-up against the phase of EN
.. ---------------------------------------------------------------------------

==============================
Wake-up against the EN phase
==============================

1 Sweep
=======

RUN rises on the first rising REFI edge after a falling edge at which EN and
BIAS_OK are both high, so the delay from EN to RUN depends on where EN falls
in the reference period. ``make en-phase`` runs ``benches/wake_phase.sp`` at
the slow corner with 85 C for ten phases of EN against the rising REF edge.
The macro starts asleep with REF running and VCTRL held at 0.95 V, the lock
voltage that ``tune`` gives at slow and 85 C, so only the release and the
first compares are simulated. The runs were made on the schematics, before
the drawn saw entered the benches, and with the sign-off solver settings.

The following table gives the delay from EN to RUN and to CLK_READY in
reference cycles (250 ns). EN crosses half the supply 0.5 ns after the
phase given, and REF falls 125 ns after it rises.

.. list-table::
   :header-rows: 1

   * - EN phase (ns)
     - EN to RUN (cycles)
     - EN to CLK_READY (cycles)
     - Runt pulses
   * - -0.8
     - 1.007
     - 6.008
     - 0
   * - -0.1
     - 1.004
     - 6.005
     - 0
   * - 30
     - 0.884
     - 5.885
     - 0
   * - 62
     - 1.756
     - 6.757
     - 0
   * - 94
     - 1.628
     - 6.629
     - 0
   * - 124.2
     - 1.507
     - 6.508
     - 0
   * - 124.9
     - 1.504
     - 6.505
     - 0
   * - 156
     - 1.380
     - 6.381
     - 0
   * - 187
     - 1.256
     - 6.257
     - 0
   * - 219
     - 1.128
     - 6.129
     - 0

2 Worst phase
=============

At 30 ns BIAS_OK rises before the falling edge that follows EN, and at
62 ns it misses it, so BIAS_OK rises 63 to 95 ns after EN at slow and 85 C.
The worst phase lies just after that boundary, where RUN waits almost two
cycles: at most 6.76 + (62 - 30)/250 = 6.89 cycles to CLK_READY, against 8.
The wake bench runs EN at 62 ns, the worst phase measured, after a real
lock, sleep entry inside a CLK pulse and 50 us asleep. Every phase passed
0 runt pulses.
