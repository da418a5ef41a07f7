.. ---------------------------------------------------------------------------
.. clkout_power_up.rst    output gate passing pulses at power-up
.. ---------------------------------------------------------------------------

=====================================
Output gate open at power-up
=====================================

Seen in
   A scratch bench of the output gate alone, with its flops started set by
   ``.ic`` and not kept in the project: two whole CLK pulses passed while
   CLK_READY was low.

Cause
   With EN high during the supply ramp, PD (NOT EN AND NOT CLK_ON) stays low,
   so nothing cleared the gate's two synchroniser flops. If they powered up
   set, CLK_ON was high, HOLD was low, the oscillator ran freely and CLK
   carried pulses before CLK_READY.

Fix
   ctrl has an output OFF = PD OR NOT BIAS_OK, which clears the gate's flops
   and holds their clock. BIAS_OK is low from power-up until the reference
   has settled, so the gate always starts closed. The ``bias`` bench starts
   one copy with the gate's flops set and holds CLK below 0.2 V (own row
   powerup_clk).
