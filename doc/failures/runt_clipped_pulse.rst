.. ---------------------------------------------------------------------------
.. runt_clipped_pulse.rst    a CLK pulse cut by the end of the record
.. ---------------------------------------------------------------------------

=====================================
CLK pulse cut by the end of a record
=====================================

Seen in
   ``signoff sim signoff/dubramp.toml wake --corner slow`` in a scratch copy
   of the tree with the pump at 1.4 IB (doc/attempts.rst, section 5,
   attempt 1): the record ended 1.2 ns after a CLK pulse rose, the runt
   measure's search for that pulse's fall failed, and signoff voided the
   run, so wake_lock and wake_runt had no figure. The width it would have
   used was the previous pulse's fall less this pulse's rise, which is
   negative and counts as a runt.

Cause
   benches/measure_runt.inc counted every rising edge after window_start
   and then looked for as many falling edges. A record that ends inside a
   pulse has one fall fewer. The tree's own runs end with CLK low by the
   chance of their timing, so CI had not met it.

Fix
   A pulse that is still high at the record's last point is left out of the
   count, since it has no fall to judge it by. The case
   ``tests/cases/runt_clipped_last_pulse.sp`` ends a record inside the
   eighth of eight pulses and expects seven pulses and no runt; the measure
   before the fix fails it with ngspice's measure error.
