.. ---------------------------------------------------------------------------
.. model_loop_stop.rst    the model bench's loop record ended too early
.. ---------------------------------------------------------------------------

======================================
Model bench's loop record ended early
======================================

Seen in
   The first run of the model bench's transistor cold lock at tt, made from
   benches/loop.sp with its ``resume`` removed so that the record ends when
   CLK_READY rises: the measure of CLK_READY's rise at half the supply
   failed, and the bench printed no lock time.

Cause
   loop.sp stops the transient when CLK_READY passes 0.6 V and then resumes
   for the 20 locked cycles that it measures. Without the resume the record
   ended at 0.6 V, below the 0.9 V at which measure_ready.inc reads the
   rise.

Fix
   The model bench keeps the resume and shortens it to 10 ns, which takes
   CLK_READY through the rail's half at every corner and still ends the
   record once CLK_READY has risen.
