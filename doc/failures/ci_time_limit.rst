.. ---------------------------------------------------------------------------
.. ci_time_limit.rst    CI past its time limit with the model bench
.. ---------------------------------------------------------------------------

=================================
CI past its limit with the model
=================================

Seen in
   ``bash .ci/run`` on a clean clone of commit db5fb12: it passed, but took
   121 minutes 17 seconds on eight cores, against a limit of 120. The
   loop, wake and model runs took up to 100 minutes each, and the loop at
   1.4 V ran alone for the last 15 minutes of the sign-off.

Cause
   The model bench added a transistor cold lock at each corner, and the
   jitter bench three .noise runs. Runs start in the order of the rows, and
   with twice the cores running at once the loop at 1.4 V waited 17
   minutes behind the mismatch samples. The planted filter fault reran the
   phase-margin bench, about 3 minutes after every other run had ended.

Fix
   ``make test`` runs four runs a core, so that the long runs start early,
   with longer time limits for the benches that share the cores. The
   filter fault is judged by the filter bench (row filter_zero) in seconds,
   and the phase-margin bench runs its oscillator decks in pairs. The
   jitter bench moved to ``make jitter``, and the saw core's configuration
   runs beside the macro's, in its own folder, where it had run for 2
   minutes after it. CI has not been run through again with these changes.
