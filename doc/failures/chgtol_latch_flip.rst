.. ---------------------------------------------------------------------------
.. chgtol_latch_flip.rst    latches flipped inside one time point at 85 C
.. ---------------------------------------------------------------------------

==========================================
Latches flipped inside one time point
==========================================

Seen in
   ``loop`` at fast (ff, 1.95 V, 85 C) and ``wake`` at tt and fast, 85 C, in
   the first landing: the detector's DN flop set itself with FB, REFI and
   its clear steady, DN stayed high for 125 ns and the loop slipped a cycle.
   At 85 C CLK_READY never rose.

Cause
   ngspice's truncation test ignores charge below chgtol, 1e-14 C by
   default. A latch node of a few fF swinging 2 V holds less than that, so a
   time step in which a latch flipped was accepted. The hot corners, with
   their fast edges and high leakage, met it first.

Fix
   ``chgtol=1e-15`` with KLU in ``[spice] options``, which every bench
   inherits, and one transmission-gate master-slave flop in
   ``circuits/gates.spice``, whose stacks are at most two high. With both,
   ``signoff sim signoff/dubramp.toml loop --corner fast`` on the schematics
   locked after 31.4 cycles with 0.0038 % error and 0.30 % spread, and
   ``wake`` at fast gave 6.57 cycles after wake with no runt pulse.
