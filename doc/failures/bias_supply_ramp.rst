.. ---------------------------------------------------------------------------
.. bias_supply_ramp.rst    BIAS_OK before the supply had arrived
.. ---------------------------------------------------------------------------

=======================================
BIAS_OK before the supply had arrived
=======================================

Seen in
   A DC sweep of the earlier bias block alone, loaded by NMOS diodes and not
   kept in the project. IB rose from 4.62 uA at 1.5 V to 5.04 uA at 1.8 V at
   tt, from 3.40 to 3.94 uA between 1.5 and 1.95 V at slow, and from 6.26 to
   7.02 uA at fast, about 30 % per volt. The earlier bias bench stepped the
   supply from 0.9 V and never showed a slow ramp.

Cause
   No device of the beta multiplier or its outputs was cascoded, so the
   drain voltages of xp2, xn2 and the three outputs followed VDD. BIAS_OK
   only timed the core after the kick, so on a supply ramp it rose while IB
   still followed the supply, and RUN could release the loop on a reference
   that had not settled.

Fix
   Every mirror device of the core and the outputs is cascoded. The NMOS
   cascode gates sit an R_N drop above vn in the core's own branch, and the
   PMOS cascode gates come from a branch of their own, because the branch
   with the PMOS diode has no room for a further drop at 1.5 V, slow. A
   supply detector, a PMOS diode and R_T above a 1 IB sink, holds the ready
   flag's capacitor low until the supply carries the diode's drop and an IB
   R_T drop, which trips between 1.43 and 1.46 V at the three corners. In a
   DC sweep of the new block alone IB at the trip is within 0.21 % (slow),
   0.55 % (tt) and 0.58 % (fast) of its value at full supply. RUN in ctrl
   now also needs BIAS_OK, so a RUN flop that powers up set keeps RUN below
   0.25 V while the supply ramps. The ``bias`` bench ramps the supply from
   0 V in the whole macro at 1 us and 100 us from both flop states.

   Because the macro now waits for about 1.45 V at slow, it no longer
   starts at 1.4 V there.
