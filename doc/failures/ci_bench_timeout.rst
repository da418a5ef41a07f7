.. ---------------------------------------------------------------------------
.. ci_bench_timeout.rst    long benches cut off by their time limits
.. ---------------------------------------------------------------------------

==========================================
Long benches cut off by their time limits
==========================================

Seen in
   A clean-clone run of ``bash .ci/run`` on commit f907862: the sleep bench
   was stopped at its default 30 minutes after 13.9 minutes of CPU, so
   sleep_current had no figure. ``make fidelity`` on commit c7847e0: every
   loop and wake run was stopped at 75 minutes after 50 to 55 minutes of
   CPU.

Cause
   ``make test`` starts every bench at once on twice the cores, so the long
   runs have about half a core until the short benches end, and the
   fidelity runs shared the machine with six others.

Fix
   loop and wake allow 110 minutes and sleep 60 in the sign-off
   configuration, and ``make fidelity`` 240. The clean-clone run of commit
   e2973a2 then ended with every long bench measured, in 72 min 44 s.
