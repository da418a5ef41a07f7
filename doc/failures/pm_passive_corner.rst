.. ---------------------------------------------------------------------------
.. pm_passive_corner.rst    phase margin with slow transistors and fast passives
.. ---------------------------------------------------------------------------

==========================================================
Phase margin short with slow transistors and low passives
==========================================================

Seen in
   ``make crossed`` on the circuits of commit e4482d0 (doc/crossed.rst), at
   ss transistors with low resistors and low MIM, 1.5 V and -40 C: a phase
   margin of 39.3 deg against 45, with the oscillator's gain at 71.9 MHz/V
   and the loop crossing unity at 828 kHz. Every locked corner meets the
   row, with 51.2 deg at fast the least.

Cause
   The oscillator is tuned by adding a current to a ramp whose period is
   R_TH C_R, so its gain scales about as 1/(R_S C_R), and the pump's
   current times R_F does not depend on the resistor corner: the loop gain
   follows 1/(R C) and spans three times between slow and this crossing.
   At 828 kHz the detector's sampling delay of half a reference period
   costs 37 deg on its own.

Fix
   None in the tree yet. A pump current taken from a copy of the ramp
   current would make the loop gain follow R_F/R_S only; a lower pump
   current at every corner costs lock time at fast. The attempts are in
   doc/attempts.rst, section 5, and the case stands in signoff/pending.
