.. ---------------------------------------------------------------------------
.. gate_stopped_osc.rst    no sleep once the oscillator has stopped
.. ---------------------------------------------------------------------------

=====================================
No sleep with the oscillator stopped
=====================================

Seen in
   The review of the built macro (finding M2): after the lost-reference run
   above, EN fell and 6 us later PD was still low, CLK_ON high and the
   supply current 136.3 uA against the sleep row's 0.5 uA.

Cause
   The output gate's flops were clocked by NOR(OSC, OFF), and OFF stays low
   while BIAS_OK is high. With no OSC edge CLK_ON stayed high after EN
   fell, so PD and HOLD stayed low and the bias and saw kept running.

Fix
   The gate's closing path no longer needs an OSC edge. Its latch is
   transparent whenever OSC and CLK are both low and takes the synchronised
   CLK_READY AND CLK_READY itself, so EN falling clears CLK_ON within a few
   gate delays when OSC is stopped low. No timer is needed for that case.
   The short ``gate_off`` bench holds OSC low before EN falls (rows
   gate_off_clk_on and gate_off_sleep_current), and the planted fault
   clkout_close_on_osc, which drops CLK_READY from the latch input, fails
   gate_off_clk_on with 2099.5 ns.
