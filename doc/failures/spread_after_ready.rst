.. ---------------------------------------------------------------------------
.. spread_after_ready.rst    period spread just after CLK_READY
.. ---------------------------------------------------------------------------

==========================================
Period spread just after CLK_READY rises
==========================================

Seen in
   ``signoff sim signoff/dubramp.toml loop --corner tt`` on the schematics,
   with the locked window moved to start 0.25 us after CLK_READY: the
   cycle-to-cycle spread over those 20 reference cycles was 1.51 % against
   1.5 %, where the same loop gave 0.08 % over a window 5 us after
   CLK_READY. The error was 0.017 % and CLK_READY came after 18.4 cycles.

Cause
   CLK_READY rises after four compares inside the lock window, so the phase
   error at release can still be a few ns. Each compare then moves VCTRL by
   ICP R_F for the length of the pump pulse, filtered only by R_F C2
   (26 ns), and the next ramp period follows. The loop is locked in the
   sense of the lock detector but still settling in the sense of the
   spread.

Fix
   None in the circuit yet. The locked window of the loop bench starts
   2 us after CLK_READY, and datasheet section 13 states that the spread
   from CLK_READY fails the 1.5 % row. A narrower lock window or
   more agreeing compares before the release would close it, at the cost of
   lock time.
