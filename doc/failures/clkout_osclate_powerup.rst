.. ---------------------------------------------------------------------------
.. clkout_osclate_powerup.rst    delayed OSC high at power-up
.. ---------------------------------------------------------------------------

==================================
Delayed OSC high at power-up
==================================

Seen in
   ``signoff sim signoff/dubramp.toml bias --corner tt`` on the first cut
   of the latch gate: CLK rose to 0.194 V at power-up before CLK_READY,
   against 0.112 V in the last CI run and the row powerup_clk's 0.2 V.

Cause
   The gating NAND sees OSC through a delay chain, so that the latch has
   shut before OSC reaches it. The chain's last stage was an inverter, and
   with the clock NOR held low in power-down it drove the NAND's input
   high, so one of the NAND's pull-ups was off while the supply ramped.

Fix
   The last stage of the chain is a NOR with PD, which holds the delayed
   OSC low in power-down. The same bench then gave 0.137 V at tt, 0.164 V
   at slow and 0.115 V at fast, from the state that sets the flops and the
   latch.
