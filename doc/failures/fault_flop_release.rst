.. ---------------------------------------------------------------------------
.. fault_flop_release.rst    slip fault let go without a clock edge
.. ---------------------------------------------------------------------------

===================================
Slip fault let go without an edge
===================================

Seen in
   A scratch copy of the loop bench at fast, started near the lock voltage
   and with VCTRL and the control signals written out: after the extra REF
   pulse the fault was set at 7209.9 ns, while REFI was high, and cleared
   again at 7223.8 ns with no REFI edge, 2 ns before the pulse's falling
   edge. PRE and RUN then came back one reference edge early, and VCTRL
   was 2.47 mV off its value before the pulse when RUN rose, against 2 mV.
   An xtrtol of 2 showed the same early clear at tt.

Cause
   The fault was the shared flop with D tied low, set through its SN
   input by NAND(SLIP, CLK_READY). That pulse ends as soon as CLK_READY
   falls, about 1.7 ns, and with the clock high the flop's output follows
   its master through the open slave, so the fault rested on a master that
   a short set pulse had moved and that nothing drove afterwards.

Fix
   The fault is a static NAND latch, set by the same pulse. An acknowledge
   flop takes the latch's output on REFI's rising edge and clears the
   latch, which in turn clears the flop, and EN low holds the latch clear.
   The same scratch bench then gave VCTRL steps of 1.69 and 1.16 mV at
   fast and a re-release 6.0 cycles after REF's return in both cases.
