.. ---------------------------------------------------------------------------
.. sleep_deck_rerun.rst    sleep bench printed no current
.. ---------------------------------------------------------------------------

=====================================
Sleep bench printed no current
=====================================

Seen in
   The first full ``signoff run``: the sleep row had no value, and the log
   showed a second transient in which d_cosim reported 0 inputs and 0 outputs
   ("This VVP simulation has already run and can not be reused").

Cause
   The deck took its figures with ``.meas`` cards and then used them in a
   ``.control`` block. The cards' results were not yet vectors when the block
   read them, and in batch mode ngspice ran the analysis a second time, which
   the lock detector's Icarus simulation cannot do.

Fix
   The measures moved into the ``.control`` block after ``run``, as in the
   other benches. The clean-clone CI run then printed 0.0019 uA at tt, 85 C.
