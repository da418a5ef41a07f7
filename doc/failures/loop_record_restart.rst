.. ---------------------------------------------------------------------------
.. loop_record_restart.rst    loop record restarting after its stop time
.. ---------------------------------------------------------------------------

====================================
Loop record restarted from zero
====================================

Seen in
   ``signoff sim signoff/dubramp.toml loop`` at tt and fast with the first
   cut of the reference disturbances: after the extra REF pulse the log
   showed a second ``run starting`` and the lock detector's co-simulation
   refused to load again, and a helper's run at xtrtol 5 hung there in
   d_cosim.

Cause
   The record's ``.tran`` stop time was still 17.1 us, and the disturbances
   take the record to 19.3 us at tt. A transient that reaches its stop time
   has ended, and ``resume`` then starts a new one from zero.

Fix
   The stop time is 40 us, past the longest record (lock at 40 cycles, the
   locked window and both disturbances), and the control ends the record.
   The deck quits with an error if the record ends more than 10 ns short
   of its last stop. A first version of that check allowed no margin and
   failed the chgtol=1e-16 run at slow in ``make fidelity``, whose last
   saved point lay just short of the stop.
