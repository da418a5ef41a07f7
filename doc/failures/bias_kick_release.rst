.. ---------------------------------------------------------------------------
.. bias_kick_release.rst    cascoded bias core falling back after the kick
.. ---------------------------------------------------------------------------

==============================================
Cascoded bias core falling back after the kick
==============================================

Seen in
   A scratch transient of a trial cascoded bias block alone at an enable
   step at tt, not kept in the project. With the kick ended by a replica of
   vp, as in the earlier block, IB fell to 0.46 uA after the kick and took
   about 160 ns to come back to 5 uA.

Cause
   The kick pulls vp low, so a replica of vp reports full current within a
   few nanoseconds, long before vn, behind R_N and the NMOS gates, has
   risen. Released that early, the core drops towards zero current and
   leaves that state slowly.

Fix
   kint is charged by a replica of the NMOS side (xkr, mirrored by xkd and
   xkm), so the kick lasts until vn is up.
