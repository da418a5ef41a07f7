.. ---------------------------------------------------------------------------
.. layout_saw_double_reset.rst    second ramp reset on the extracted core
.. ---------------------------------------------------------------------------

=====================================
Double ramp reset at slow, extracted
=====================================

Seen in
   The tuning bench at slow (ss, 1.5 V, -40 C) on a first extracted layout of
   dubramp_saw: its search for 16 MHz read 33.5 MHz at 0.97 V and then
   stopped without a value. Scratch copies of the deck, not kept in the
   project, held VCTRL at 0.90, 0.93 and 0.97 V. Every ramp cycle gave two
   OSC pulses about 12.5 ns apart. The schematic at 0.97 V gave one pulse a
   cycle.

Cause
   After the comparator trips, CMPB must return high before the reset pulse
   ends, or the pulse latch sets again. On the schematic CMPB rose 2.9 ns
   before the end of the 9.6 ns pulse. The first layout spread the folded
   stage's outputs (o1, o2), its common-gate bias (vbc) and the first gates
   (cmp, CMPB) over about 25 um of row, which put 8 to 16 fF of wiring on
   each of these nodes. Their small currents then took 14 ns to recover, 3 ns
   past the end of the pulse. Removing the wiring capacitance of o1, o2, vbc,
   cmp, CMPB and hy alone from the extracted netlist restored a single pulse
   at 0.90 V.

Fix
   The mirror (xnma, xnmb), the bias branch (xnrf, xpr), the folded PMOS
   (xpfa, xpfb) and the first gates sit next to each other in the comparator
   row, and the tracks of o1, o2, vbc, cmp and CMPB are the ones closest to
   that row. With the bias block of that time, the search's five runs at
   slow (0.77 to 1.02 V) then read 10.7 to 16.4 MHz, rising with VCTRL, and
   found 16 MHz at 1.00 V. CMPB still stays low for about 12 ns after a trip
   at slow, close to the end of the reset pulse, so a longer pulse or a
   faster recovery of the folded stage would be the circuit's own repair.

   The latch's set input is released when the timer's done output falls,
   about 1.3 ns after RSTG rises, so that edge is the true limit. With the
   ramp MIM at 21.2 by 21.2 um, HOLD at 160 ns and the row order above,
   the nominal extracted core at slow and VCTRL = 0.96 V gave one OSC
   pulse a cycle, with CMPB rising 12.3 ns after the trip and 0.4 ns
   before done fell. In the 30-sample mismatch run of the tuning bench at
   slow, five samples stopped the search or read up to 22 MHz. One of them
   (sample 17), rerun with its waveforms saved, gave two pulses a cycle.
   At 0.73 V it kept CMPB low for 14.3 ns after a trip, 1.2 ns past the
   fall of done, and removing the wiring capacitance of o1 alone (11 fF)
   cut this to 9.3 ns and left one pulse a cycle.

   The devices on o1 (xnma, xno1, xncm, xpfa, xpcm) were then placed
   together at the n-p boundary of the comparator row, which cut o1's
   wiring to 8.7 fF. The nominal recovery at 0.96 V fell to 11.3 ns, 1.2 ns
   before done fell. In a new 30-sample run, one sample (sample 22) still
   gave two pulses a cycle at 0.85 V, with CMPB low for 14.3 ns after a
   trip and rising 1.3 ns after done fell. The samples are drawn anew for
   each layout, since the extracted devices come in another order, so the
   two counts are not one set of samples. The circuit's own repair named
   above is still needed.
