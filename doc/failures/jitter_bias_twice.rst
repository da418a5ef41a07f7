.. ---------------------------------------------------------------------------
.. jitter_bias_twice.rst    the jitter estimate counted the bias noise twice
.. ---------------------------------------------------------------------------

=======================================
Jitter estimate counted the bias twice
=======================================

Seen in
   The first form of the jitter bench, run at tt outside sign-off: 260 ps
   rms cycle to cycle, of which the threshold gave 215 ps and the ramp
   current 117 ps, each integrated from its own .noise output.

Cause
   IB feeds both the V-to-I tails and ITH, and the period goes as VTH / I_R,
   so the bias noise in the two largely cancels. Two separate outputs added
   their variances and counted it twice. The same form also ran its
   transients on the Sparse solver, because KLU stops .noise, which made a
   corner take over ten minutes.

Fix
   A network in the bench integrates the ramp current over the ramp's
   length and adds it to the comparator's output, so one .noise output
   carries every source with its correlation. The bias term is now -51 % of
   the variance at tt, and the estimate is 215.0 ps. The transients run on
   KLU, and only the small-signal part switches to Sparse.
