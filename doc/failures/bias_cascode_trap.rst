.. ---------------------------------------------------------------------------
.. bias_cascode_trap.rst    bias core held at zero current by its cascodes
.. ---------------------------------------------------------------------------

==============================================
Bias core held at zero current by its cascodes
==============================================

Seen in
   Scratch transients of the cascoded bias block alone, not kept in the
   project. On a 20 us supply ramp at tt IB stayed between 0.02 and 0.04 uA
   from 1.0 V up to 1.8 V, while BIAS_OK was high from 1.0 V. An earlier
   trial with no pull-down on vpc ran only while the kick was on.

Cause
   The PMOS cascode gates, vpc, sit an R_C drop below a PMOS diode whose
   current comes from the core. With the core at zero current R_C carries
   nothing, vpc rises to the diode's node, and with a diode of the same
   threshold as the cascodes every cascode is off, so the core has no path
   to leave that state once the kick has ended at a low supply.

Fix
   The bias branch's diode xpb is L = 2, so its threshold is above the
   cascodes' and they conduct even when the branch carries nothing. The kick
   also pulls vpc low (xsc). On 1 us, 20 us and 100 us ramps of the block
   alone the core now reaches its full current at every corner. The
   ``bias`` bench prints IB's final value as ib_ua, so a reference left at
   zero after a ramp shows there.
