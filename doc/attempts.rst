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
   * - 3
     - In the reset logic, the timer's enable is taken from RSTB and CMPB
       together (ten = NOR(AND(rstb, CMPB), halt), an AOI21 with a
       minimum-size CMPB input), so the timer runs on and done keeps the
       pulse latch from setting again until CMPB has returned high. The
       detector's load follows the enable.
     - 30 of 30 samples from 0.8665 to 0.9684 V
       (``signoff sim signoff/dubramp.toml tune --corner slow``, on the
       bias of commit 7f1a14a); nominal 0.8317, 0.9149 and 0.7483 V at tt,
       slow and fast, with a reset pulse 0.1 to 0.3 ns shorter. Met.

The bias of commit 7f1a14a moves the mismatch draws. In scratch copies of
each sample's deck with the old reset logic on that bias, sample 22 no
longer failed, although its comparator still recovered 0.56 ns after done
fell and it passed on the latch's speed alone, and sample 28 gave two pulses a cycle in the gain runs of the search
and still printed a value (0.894 V), and samples 9 and 23 gave two pulses
at the release of HOLD. The time from CMPB's return to the fall of done
ranged from -0.72 to +3.07 ns over the 30 samples with the old logic, and
from +2.39 to +3.59 ns with the new one.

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

4 Pump match under mismatch
===========================

The own row pump_match (the up and down currents at 0.85 V within 3 % of
their mean over 30 mismatch samples) is missed with the pump in the tree:
5.8 % at tt in ``signoff sim signoff/dubramp.toml match`` on commit
3fed520, and 8.26 % (sample 8) at tt on the bias of commit 7f1a14a, whose
new devices move the mismatch draws. Attempts 1 to 4 were judged by
operating-point sensitivities and 300-sample Monte Carlo runs of the pump
in scratch decks, not kept in the project; sigma is the spread of the
mismatch figure.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - Mirror devices scaled in W and L together (NMOS 8/8 um, PMOS 60/4 um).
     - Sigma at slow fell from 4.43 to 1.07 %, but the up current had not
       settled when the bench's averaging window opened, 50 ns after its
       switch: 0.006 uA. The PMOS alone nine times larger left the up
       current 1.5 % high, with a kick that decayed in about 30 ns.
   * - 2
     - The up reference (xn1 and xp0) at 4 IB, same topology.
     - Sigma 1.08, 1.37 and 0.87 % at tt, slow and fast, with a nominal
       offset of -0.88 % at slow; with larger units the down leg had not
       settled (3.1 % at slow, nominal).
   * - 3
     - A separate down reference: two PMOS units on VBP feed an NMOS diode
       through copies of both legs' switches, so the match rests only on
       the two output sources against these copies.
     - Nominal offset about 0. Sigma 1.40 % at slow with PMOS units of
       14/2.8 um; larger units (sigma 0.99 %) left the up current 3.4 %
       high 50 ns after switch-on.
   * - 4
     - As 3, the mirrors in stronger inversion (k = 4 and 8).
     - k = 8 reached sigma 0.99 % but put 14.8, 5.9 and 19.4 fC into VCTRL
       at each compare (1.6, 2.0 and 0.75 fC before); the worst of 30 at
       slow with k = 4 reached 3.53 %.
   * - 5
     - As 3, with dump paths that carry each source to the opposite rail
       between pulses so that S1 steers, the up reference at 4 IB, PMOS
       units of 20/5 um and NMOS units of 6/9 um, R_IN at 65 kOhm.
     - ``signoff sim ... match --corner C``, 30 samples each: worst 1.60 %
       (tt), 1.91 % (slow) and 1.33 % (fast); ``pm``: 57.24, 61.11 and
       51.17 deg, unchanged. Not taken into the tree, see below.

Attempt 5 meets the row, but scratch runs of it showed three costs that no
loop or wake run has yet been made to judge: the pump draws 51.3 uA at tt
instead of 7.25 uA, its currents take 223 to 357 ns after sleep to come
within 1 % (70 to 192 ns before), and each compare puts 4.0 to 5.3 fC into
VCTRL instead of 0.75 to 2.0 fC. On C2 the last is about 6 mV a compare,
which at a KVCO of 29 to 35 MHz/V estimates a period step near 1.2 % of
the period after each compare, against a period-spread limit of 1.5 %
(0.51 % at tt in the CI run of commit e2973a2). The pump in the tree is
therefore unchanged until the loop, wake and sleep benches have been run on
attempt 5, or a version with less charge per compare.

The row covers every corner since this issue's crossed-corner work.
``signoff sim signoff/dubramp.toml match --corner C --samples 30`` on the
circuits of commit e4482d0 gave, for the pump in the tree, a worst of
11.16 % at slow and 6.63 % at fast (sample 8 at both), 17 and 12 of the
30 samples outside 3 %; the window margin held there, with at least 7.26
and 3.06 ns.

5 Phase margin at the passive crossing
======================================

``make crossed`` on the circuits of commit e4482d0 gave a phase margin of
39.3 deg against 45 at ss transistors with low resistors and MIM, 1.5 V and
-40 C (doc/crossed.rst, doc/failures/pm_passive_corner.rst). The loop gain
there is about three times that of slow, so each attempt lowers the pump
current and is judged first by the pm bench at that crossing and then by
the lock time at fast, where the loop is slowest to lock (31.4 cycles
against 40 in CI). Both attempts were run in scratch copies of the tree.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - The bias block's IB_CP mirror (xpcp, xpcpc) at 0.7 of its width, so
       the pump runs at 1.4 IB; the pump itself unchanged.
     - ``signoff sim sweeps/crossed.toml pm --corner C``: 48.3 deg at the
       crossing (600.9 kHz), 58.7, 60.3 and 54.8 deg at tt, slow and fast,
       58.3 at sf, cold and 1.5 V. ``loop --corner fast``: CLK_READY after
       32.4 cycles (31.4 before), error 0.0016 %, spread 0.18 %, 226 uA.
       ``match`` over 30 samples: the pump's mismatch rises to 9.8, 13.7
       and 7.7 % at tt, slow and fast (8.3, 11.2 and 6.6 % before), since
       the pump's input drop, sized for IB, leaves its mirrors further
       apart; the window margin is unchanged. ``wake --corner slow`` at
       85 C: CLK_READY 6.76 cycles after the wake (6.76 before), VCTRL
       steps of 1.73 mV at sleep entry and -1.10 mV at the wake (2.99 and
       -0.50 before); its runt count was lost to a CLK pulse cut by the
       record's end (doc/failures/runt_clipped_pulse.rst).
   * - 2
     - The pump's four output units at 0.7 of their width, with IB_CP
       unchanged.
     - pm at the crossing 49.1 deg and at slow 60.1 deg, but a mismatch of
       9.7 and 10.3 % on the nominal devices: the outputs no longer run at
       the current density of the reference and its switch copies.

Attempt 1 mends the crossing at the cost of one cycle of lock time at fast
and a worse pump match, a row already missed. It is not taken into the tree
in this issue, because the pump is to be redesigned for its match (section
4), and the pump current is best chosen with that design, and because the
fidelity, crossed-corner and CI runs recorded for this issue were all made
on the present pump. A pump current that follows the ramp current, from a
copy of the V-to-I pair, would make the loop gain follow R_F/R_S alone; it
has not been tried.

6 Simulation budget
===================

The second release budgets CI at 45 minutes on eight cores and the sum of
the simulations' CPU time at 300 core-minutes, and aims at 30 minutes and
240. The first release's last clean-clone CI, of commit 4545493 with four
runs a core, took 6960 s and 771 core-minutes of ngspice by a sample of
every process every 10 s (loop 240, wake 192, model 115, tune 99, match 50,
sleep 25). Each attempt is listed with the run that measured it. The CPU
figures below come from ``tools/cpu_sample.py``, which samples every
ngspice run that CI starts each 2 s, so they are a floor; the ``time`` of
the whole ``.ci/run``, with Magic, Yosys and OpenROAD, is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Result
   * - 1
     - ``set xtrtol`` at 2, 3 and 5 in copies of the configuration, the
       loop at tt (``signoff sim ... loop --corner tt --at vdd=1.8``)
       against xtrtol 1 and against chgtol=1e-16, with the flop record
       searched for edges with no cause.
     - Not taken. xtrtol 3 and 5 lost lock (the divider divided by three,
       CLK had a 1.88 us gap, 44 and 113 flop edges with no cause). xtrtol
       2 held every figure to the extra REF pulse, where the slip fault,
       then a flop, let go with no REFI edge and VCTRL came back 2.54 mV
       off, for a saving of 1.25 times (13.5 against 16.8 CPU minutes).
   * - 2
     - Records cut to what they measure: the wake locks from near the
       corner's lock voltage and sleeps 8 cycles after CLK_READY, and ends
       1 us after CLK_READY returns; the sleep bench sleeps after two
       reference cycles of RUN; the tuning search starts at 0.9 V and
       takes a second secant step only when the first lands more than
       0.5 % from 16 MHz; the match record ends at 730 ns. One run a core,
       with the long transient runs first. The slip cases continue the
       loop's locked record (about 7 us more at each corner).
     - ``bash .ci/run`` on a clean clone of commit bfa494b, an empty HOME
       and CI=true: 24.5 minutes on eight cores, 172.1 core-minutes of
       ngspice in 209 runs, 176.1 CPU minutes for the whole run. By bench:
       loop 78.2 (slow 22.1, fast 20.4, tt 18.2, slow at 1.4 V 17.6),
       model 27.0, wake 24.6, tune 17.4 and 1.4 for the drawn core, match
       7.5, bias 4.0, pm 3.5, gate_off 3.2, planted faults 2.9, sleep 1.5,
       gate 0.7. Both budgets and both aims are met.

The clean-clone CI of commit 69cf902, on the same circuits with the jitter
bench back in CI, took 30.1 minutes and 209.7 core-minutes of ngspice in
205 runs (214.0 CPU minutes for the whole run): loop 90.7, model 31.1,
wake 27.1, tune 21.0 and 1.9 for the drawn core, match 10.9, bias 6.1,
jitter 5.3, pm 5.1, gate_off 4.1, planted faults 3.8, sleep 1.8, gate 0.9.
The clean-clone CI of commit 31c9de9, whose only change to a bench is a
looser check of the loop record's end, took 32.9 minutes and 212.7
core-minutes of ngspice in 204 runs (216.5 CPU minutes for the whole run),
with one fidelity run of the loop at slow beside it at normal priority.
Every figure of the three runs was the same. In the first two, the five
runs of ``make fidelity`` shared the machine at nice 19 throughout, and in
the first a few design runs did for its first 15 minutes, so the CPU
figures carry some of that contention; the second's are about 20 % higher
than the first's for the same runs.

The loop at tt took 18.2 CPU minutes in the first run and 17.4 in ``signoff
sim`` beside six other runs, for a record of 19.3 us, against about 50 for
the 12.2 us record of commit 4545493 in the review's measure. The circuits,
the number of runs a core and the machine all differ between the two, and
which of them accounts for the difference was not isolated. On the same
circuits, the cut records saved about 40 % of a wake run and 70 % of a
sleep run in ``signoff sim`` (wake at tt and 85 C 690 against 1187 CPU
seconds, sleep 115 against 391).
