.. ---------------------------------------------------------------------------
.. gate_bench_window.rst    runt reference taken over a start-up gap
.. ---------------------------------------------------------------------------

====================================
Runt reference over a start-up gap
====================================

Seen in
   ``signoff sim signoff/dubramp.toml gate --corner tt`` with the latch
   gate: the locked low time that the runt measure takes from the first
   four pulses was 77 ns in place of 56 ns.

Cause
   The gate bench starts with CLK_READY high, and the gate opens from the
   start-up state of its flops and latch during the first pulses, leaving
   one pulse out. The window started at 50 ns, so that gap entered the
   reference and loosened the measure's threshold for short gaps.

Fix
   The window starts at 320 ns, between two pulses once the gate has run
   steadily and before CLK_READY first switches at 724.65 ns. The same run
   then gave a low time of 56.2 ns, 0 runts, and 36 pulses judged.
