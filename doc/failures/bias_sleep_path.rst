.. ---------------------------------------------------------------------------
.. bias_sleep_path.rst    start-up devices shorting vp to vpc asleep
.. ---------------------------------------------------------------------------

==========================================
Start-up devices shorting vp to vpc asleep
==========================================

Seen in
   A scratch transient of the bias block alone asleep at 1.8 V, 85 C, tt,
   not kept in the project: 34 uA from the supply.

Cause
   The kicks on vp and on vpc shared one source node above the enable
   device. Asleep, start is high and the enable device is off, so the two
   kick devices joined vp, held at VDD, to vpc, held at VSS.

Fix
   The kick on vpc (xsc) goes straight to VSS, which asleep only repeats
   what xnpv does. The block alone then draws 2.7 nA asleep under the same
   conditions, against 0.15 nA for the earlier block.
