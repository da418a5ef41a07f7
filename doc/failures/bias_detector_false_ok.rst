.. ---------------------------------------------------------------------------
.. bias_detector_false_ok.rst    supply detector passing a starved core
.. ---------------------------------------------------------------------------

======================================
Supply detector passing a starved core
======================================

Seen in
   A scratch run of the whole macro at tt, not kept in the project, with the
   supply ramped from 0.95 V to 1.1 V over 10 us: BIAS_OK rose at 0.98 V
   and RUN at 1.0 V. DC sweeps of the detector had started at 1.0 V with
   the core forced to full current, so they showed only the trip near
   1.43 V. The ``bias`` bench then took RUN's last rising edge, so an early
   RUN pulse that the release logic cleared again went unseen.

Cause
   The detector compares its own branch current with half of a sink
   mirrored from vn. While the supply is too low for the core, vn and
   with it the sink are small, and a PMOS diode with the whole supply on its
   gate passes that threshold, so the detector reports a supply it has not
   measured.

Fix
   A quarter-scale replica of the core's branch with xn2 is set against
   1.25 times a quarter of xp1, and okint is held low while the PMOS side
   cannot carry what the NMOS side asks. On 1 us, 20 us and 100 us ramps of
   the block alone BIAS_OK then rose only above 1.42 V at every corner,
   apart from the first 0.85 V of the ramp, where no PMOS of its gates is
   on yet and the output follows the supply. The bench takes RUN's first
   rise. The trip has since been lowered (see "Macro not starting at 1.4 V").
