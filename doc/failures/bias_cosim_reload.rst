.. ---------------------------------------------------------------------------
.. bias_cosim_reload.rst    lock detector co-simulation lost on a rerun
.. ---------------------------------------------------------------------------

=============================================
Lock detector co-simulation lost on a rerun
=============================================

Seen in
   A first version of the ``bias`` deck that ran its cases one after
   another in one ngspice run, changing the supply and the flop states with
   ``alterparam`` and ``reset``. The enable case gave its figures, then the
   second run printed "This VVP simulation has already run and can not be
   reused", the co-simulated lock detector came up with no inputs and no
   outputs, and the run made no further progress. A scratch deck with two
   instances of the lock detector, not kept in the project, printed the
   same message.

Cause
   The Icarus co-simulation behind d_cosim can be loaded once in an ngspice
   process, so neither a reloaded circuit nor a second instance gets a
   working lock detector.

Fix
   The ``bias`` deck runs exactly one case. The parameters ramp and state
   choose it, and each row of the bench sets them with ``at``, so every case
   is a run of its own.
