.. ---------------------------------------------------------------------------
.. bias_filter_kickback.rst    filter's bias input pulling the reference
.. ---------------------------------------------------------------------------

=========================================
Filter's bias input pulling the reference
=========================================

Seen in
   ``bias`` at slow, enable step. IB was within 1 % by 45 ns after EN, left
   the band again by 2.5 % between 65 and 95 ns, and so settled only after
   87 ns. vp dipped 1.4 mV over those 30 ns while IB_LPF fell from 1.5 V
   to 0.85 V.

Cause
   The filter's bias input floats at VDD while its preset is idle, so the
   output device for it sits in triode with no current. When the filter
   starts to draw, that device takes its channel charge from vp, which all
   outputs share, and in weak inversion 1 mV on vp moves IB by about 2 %.

Fix
   IB_LPF comes from a mirror of its own: an NMOS sink on vn and vnc feeds a
   local cascoded PMOS diode, lpd, which drives the output device. The
   enable step now settles in 56.6 ns at slow.
