.. ---------------------------------------------------------------------------
.. attempts.rst    recorded attempts at the limits still missed
.. ---------------------------------------------------------------------------

===========================
Attempts at missed limits
===========================

1 Hot corners
=============

The loop locks and meets its limits at tt and slow, but at 85 C it misses.
Each attempt is listed with what was changed and the figures of the run that
followed. Every figure here is from ``signoff run -j 8 signoff/dubramp.toml``
on the schematics, repeated with the same figures by ``bash .ci/run`` on a
clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - First integration of all blocks, flops with s4 next to s3's output,
       gear integration with ngspice's XSPICE trtol of 1.
     - ``loop`` at fast: CLK_READY after 47.4 reference cycles (limit 40),
       then fewer than 80 CLK edges in the 5 us window, so frequency and
       spread were not measured. ``wake`` at tt and fast, both at 85 C:
       CLK_READY never rose, before sleep or after wake. VCTRL was held at
       0.880 V (tt) and 0.740 V (fast) across the 50 us asleep, moving by
       less than 0.5 mV, so the loop settled but SLIP stayed high. A
       scratch bench of the detector alone, not kept in the project, showed
       SLIP rising at edge offsets of 2 to 3 ns at fast against 3 to 4 ns at
       tt, which points at a window narrower than the hot corners' static
       phase offset. No waveform of the hot loop had been read, so the
       cause was not confirmed, and a later reading showed it was not the
       cause: a later rerun of the same netlist at tt and 85 C with a 1 ns
       step limit measured the window at 5.5 ns against a static phase
       offset of 0.12 ns. The hot-corner misses came
       from flop latches that flipped inside one time point with no input
       edge, which ngspice's truncation test accepted because the charge on
       a latch node is below its default chgtol of 1e-14 C. Attempt 2 below
       addresses that cause.

2 Tuning under mismatch on the drawn core
=========================================

The row tuning_mismatch (30 samples at slow, 0.45 to 1.05 V) was met on the
schematics, 0.840 to 0.974 V. On the extracted core some samples give two
OSC pulses a ramp cycle, because the comparator's output CMPB returns high
only after the reset timer has released the pulse latch's set input, and
the search then fails in that sample. Every figure here is from
``signoff sim`` of the tune bench at slow with 30 samples, on a scratch copy
of the configuration with the saw's layout key.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Ramp MIM reduced from 22.6 to 21.2 um a side, so the drawn RAMP
       wiring (47 fF) leaves the tt lock voltage at the schematic's; the
       comparator's devices regrouped so that o1, o2, vbc, cmp and CMPB
       carry 8 to 16 fF less wiring.
     - Five of 30 samples stopped the search or read up to 22 MHz; one,
       rerun with its waveforms, kept CMPB low for 14.3 ns after a trip,
       1.2 ns past the fall of the timer's done.
   * - 2
     - The devices on o1 placed together at the n-p boundary of the
       comparator row, which cut o1's wiring from 11.2 to 8.7 fF.
     - 29 of 30 samples from 0.883 to 0.983 V; sample 22 still gave two
       pulses a cycle at 0.85 V, so the row prints no value. The nominal
       extracted core gives 0.8355, 0.9195 and 0.7515 V at tt, slow and
       fast.

The next attempt is in the circuit, not the layout: the reset timer stays
enabled, so done stays high and the pulse latch cannot set again, until
CMPB has returned high (the timer's enable taken from RSTB and CMPB
together). The reset pulse itself, and so the period, is unchanged where
the comparator recovers in time.

3 Reference start-up at slow
============================

The row bias_startup (IB within 1 % of its final value at most 100 ns after
EN or power-up) was missed at slow once the saw core was drawn: 144.5 ns
against 72.4 ns at tt, in the clean-clone CI run of commit 53a9db8. Every
figure below is from ``signoff sim signoff/dubramp.toml bias`` on the
extracted saw core.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - IB_LPF taken from a mirror of its own fed from the NMOS side, so the
       filter's first draw no longer pulls vp; the PMOS cascode bias from a
       long diode, so the core cannot rest at zero current; a replica check
       of the core ahead of BIAS_OK (failure notes "Filter's bias input
       pulling the reference", "Bias core held at zero current by its
       cascodes" and "Supply detector passing a starved core").
     - 56.6 ns at slow for the enable step (``--corner slow --at ramp=0
       --at state=0``). Met.
   * - 2
     - The core's PMOS devices and the outputs' PMOS mirrors and cascodes
       twice as wide, and R_T shortened, so that the macro starts at 1.4 V
       (failure note "Macro not starting at 1.4 V").
     - 46.3, 57.7 and 39.6 ns at tt, slow and fast over every case of the
       bench. Met.
