.. ---------------------------------------------------------------------------
.. bias_detector_margin.rst    macro not starting at 1.4 V
.. ---------------------------------------------------------------------------

============================
Macro not starting at 1.4 V
============================

Seen in
   DC sweeps of the bias block alone from 1.0 to 1.95 V, loaded by NMOS
   diodes, with the kit's models as signoff includes them, not kept in the
   project. With the core of the fixes in "Bias core held at zero current
   by its cascodes" and "Supply detector passing a starved core" BIAS_OK
   rose at 1.45 V at slow (ss, -40 C), so the macro could not start at
   1.4 V and the stretch row for 1.4 V could not be met, with 50 mV left
   below the slow corner's own 1.5 V. The core reached its current within
   1 % only from 1.41 V at slow, so the trip could not simply be lowered.

   The first sweeps of this fix used the models of the kit's ngspice
   library instead, which put the trip at 1.505 V at slow. Those figures
   are not used here.

Cause
   The PMOS diode of the core carries 2 IB at a gate drop of about 1.25 V
   at slow, and the NMOS side with its cascode and R_B needs about 0.2 V
   below it. The detector's trip had been set just above that point.

Fix
   xp1, xp2 and every PMOS mirror and cascode of the outputs are twice as
   wide, which lowers the core's gate drop and lets IB hold within 1 % from
   1.375 V at slow. R_T is 285 squares long instead of 380, which moves the
   trip to 1.395, 1.365 and 1.345 V at slow, tt and fast in the same
   sweeps, where IB is within 0.57, 0.71 and 0.70 % of its value at the
   corner's supply. ``signoff sim signoff/dubramp.toml loop --corner slow
   --at vdd=1.4`` then locked, with an error of 0.0031 % and CLK_READY after
   28.4 cycles. The ``bias`` bench at every corner and case gave
   bias_startup 46.3, 57.7 and 39.6 ns and release_order at least 404.6 ns,
   and ``make slow-ramp`` on 20 us ramps at least 1048.8 ns.

   At slow the trip is only 5 mV below 1.4 V, so the stretch row is met
   with no margin. Lowering the trip further would release the loop on a
   reference more than 1 % short of its final value.
