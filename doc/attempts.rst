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
