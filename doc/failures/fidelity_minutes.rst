.. ---------------------------------------------------------------------------
.. fidelity_minutes.rst    fidelity target checking a stale time limit
.. ---------------------------------------------------------------------------

====================================
Fidelity target on a stale limit
====================================

Seen in
   Reading the Makefile's fidelity target against signoff/dubramp.toml: it
   raised ``minutes = 110`` to 240 and checked that two benches had been
   raised, while the loop, wake and model benches had been moved to 150
   minutes, so the check would have stopped ``make fidelity`` before any
   run.

Cause
   The time limits were raised for CI without the design-run target that
   edits them.

Fix
   The target raises ``minutes = 150`` to 300 and checks that the three
   benches were raised.
