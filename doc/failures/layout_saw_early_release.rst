.. ---------------------------------------------------------------------------
.. layout_saw_early_release.rst    tuning bench read a start-up burst
.. ---------------------------------------------------------------------------

=====================================
Start-up burst read as the frequency
=====================================

Seen in
   The tuning bench at slow (ss, 1.5 V, -40 C) on the extracted dubramp_saw
   with its ramp MIM at 21.2 by 21.2 um. The search printed 33.6 MHz at
   VCTRL = 0.85 V and 29.6 MHz at 0.78 V, with runs of 13.9 to 15.9 MHz
   between them, and gave a gain of 460 MHz/V and a lock voltage of 0.747 V.

Cause
   HOLD fell at 100 ns, before VREF had settled. On the extracted core PB
   came down to its level of 0.38 V only at about 100 ns, and VREF then
   rose from 0.18 V at 100 ns to 0.755 V at 150 ns and 0.78 V at 170 ns.
   While VREF was low the threshold current was off, so vth sat at VDD with
   the ramp. The comparator stayed tripped from 106 to 142 ns, and the reset
   timer fired OSC again and again (rises at 109.4, 112.8, 123.5 and
   134.0 ns) before the first real ramp ended at 201.8 ns. The search
   measures from the second to the fifth rising edge, so these pulses
   entered the period. On the schematic PB settled by 60 ns and VREF by
   90 ns, and no burst was seen.

Fix
   HOLD falls at 140 ns in the tuning bench. The search at slow then read
   12.4 to 16.7 MHz over its five runs, rising with VCTRL, and found 16 MHz
   at 0.920 V, as it did with release at 160 ns. A later release is not
   possible with the search as it stands, because each run's transient
   lasts 120 ns plus eight periods at the previous run's frequency. With
   release at 160 ns the fifth rising edge of the schematic's third run at
   fast fell after the end of its transient, and at 140 ns it falls 9 ns
   before. In the slowest mismatch samples seen, the comparator stayed
   tripped until 149 ns, so a release at 140 ns can add one early pulse.
   The search starts measuring at the second rising edge, so a single
   early pulse does not enter the period.
