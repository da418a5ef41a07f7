.. ---------------------------------------------------------------------------
.. bias_start_up.rst    cascoded bias core failing to hold after the kick
.. ---------------------------------------------------------------------------

===================================================
Cascoded bias core failing to hold after the kick
===================================================

Seen in
   Scratch transients of trial versions of the cascoded bias block alone at
   an enable step, not kept in the project. With the kick ended by a
   replica of vp, as in the earlier block, IB fell to 0.46 uA after the kick
   at tt and took about 160 ns after the kick to come back to 5 uA.
   With the PMOS cascode gates taken from a resistor below a diode and no
   path to pull them down, a version started at tt only while the kick was
   on and then settled at zero current.

Cause
   The kick pulls vp low, so a replica of vp reports full current within a
   few nanoseconds, long before vn, behind R_N and the NMOS gates, has
   risen. Released that early, the core drops towards its zero-current
   state and leaves it slowly. The PMOS cascode bias adds a second such
   state: with the core off the sink under R_C carries nothing, R_C lifts
   the cascode gates to the diode, every cascode is off and no current can
   flow to start the core.

Fix
   kint is charged by a replica of the NMOS side (xkr, mirrored by xkd and
   xkm), so the kick lasts until vn is up. The kick pulls the cascode gates
   low as well (xsc), which leaves the cascodes on whenever the core has to
   be started. In the ``bias`` bench IB is within 1 % 86.6 ns after EN at
   slow, 38.4 ns at tt and 27.7 ns at fast. At slow the last 40 ns of that
   come from the filter's bias input, which floats at VDD until the filter
   starts to draw current and then pulls about 1 mV off vp for 25 ns. A
   trial that fed IB_LPF from the cascode bias branch instead settled in
   53 ns at slow, but that branch's current is about 20 % above IB at tt
   and fast, so it was not kept.
