.. ---------------------------------------------------------------------------
.. wake_preset_filter.rst    wake bench slept before the loop had locked
.. ---------------------------------------------------------------------------

=====================================
Wake bench slept before lock at fast
=====================================

Seen in
   ``signoff sim signoff/dubramp.toml wake --corner fast`` with the filter
   started at 0.85 V and EN falling 4.85 us after it rose, to shorten the
   record: CLK_READY first rose only after the wake, 226 cycles after the
   first EN, so the sleep entry was made from an unlocked loop. The run
   still printed wake_lock (6.57 cycles) and wake_runt (0), because the
   first CLK_READY was not yet required.

Cause
   The lock voltage at fast and 85 C is 0.772 V, 78 mV below the start
   value, and the loop had not finished settling within 19 reference
   cycles.

Fix
   The wake bench starts from a discharged filter, as the loop bench does,
   and EN falls 10.35 us after it rose. CLK_READY must rise before EN falls:
   its measure ends at the sleep entry, so a loop that has not locked voids
   the run.
