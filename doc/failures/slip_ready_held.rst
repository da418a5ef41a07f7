.. ---------------------------------------------------------------------------
.. slip_ready_held.rst    CLK_READY held high over a lost reference
.. ---------------------------------------------------------------------------

=====================================
CLK_READY held over a lost reference
=====================================

Seen in
   The review of the built macro (finding M1), in runs at tt on the netlists
   of commit 4545493: with REF held low while locked, the last CLK pulse
   came one period after the last good one, VCTRL fell from 0.83 V to
   0.49 V in 200 ns, and CLK_READY stayed high until EN fell. One extra
   20 ns REF pulse gave CLK periods from 41.2 to 76.6 ns with CLK_READY
   high.

Cause
   With REF stopped, the next FB edge sets DN and nothing resets it, since
   the detector's reset needs UP too, so the down leg sinks ICP without
   end. The lock detector is clocked by REFI and clears only when RUN
   falls, and nothing dropped RUN on a slip. The output gate closed only
   through its two flops on OSC's falling edges.

Fix
   A fault latch in ctrl is set when SLIP rises while CLK_READY is high. It
   isolates the pump through SLP and drops RUN within the compare, so the
   detector's flops clear, CLK_READY falls and the ramp is held once the
   gate has closed. The gate closes through a latch that is open only
   while OSC and CLK are both low, so the period that the disturbance
   shortens or stretches is never delivered. The next rising REFI edge
   clears the fault through an acknowledge flop, and the release flops
   re-arm as at a wake. The loop
   bench continues its locked record with REF stopped for 2 us and with
   one extra REF pulse (rows slip_ready_fall, slip_period, slip_runt,
   slip_vctrl_held, slip_rerelease).
