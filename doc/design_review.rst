.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
dubramp design review
=========================

1 Findings
==========

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. Each finding is listed below with the fix that the
design carries and the bench or row of ``signoff/dubramp.toml`` that shows it.
Rows in ``signoff/pending`` are still open, and the run that must show them is
named all the same.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At 1.5 V, ss, -40 C the threshold VTH fell to 0.4 V, below an NMOS
       pair's input floor and above a PMOS pair's ceiling, so the comparator
       could not sense it.
     - high
     - The ramp falls from VDD with C_R to VDD and a PMOS reset, the V-to-I
       pair sinks I_R from RAMP, and an NMOS comparator compares RAMP with
       VDD - VTH at 1.1 to 1.3 V.
     - ``tune`` at slow (row tuning_mismatch), ``loop`` at slow (rows
       locked_frequency, cold_lock)
   * - D2
     - A series T-switch on VCTRL passes UP current only to 0.6 to 0.7 V and
       DN current only above 0.9 to 1.2 V, so the pump stalls at the slow
       lock point near 0.95 V.
     - high
     - Isolation moves into the pump's legs: S1 between source and cascode,
       the cascode S2 turned off at its rail asleep, S3 tying the S1-S2 node
       to the opposite rail.
     - ``loop`` at slow (locked_frequency, cold_lock), ``pm`` prints
       cp_mismatch_pct, ``wake`` and ``droop`` at fast
   * - D3
     - The V-to-I pair's input floor lay above VREF at slow and above the
       lock point at fast, so the pair left its linear law and KVCO rose
       several-fold.
     - high
     - VREF is set from the pair's floor, and the span IT R_S puts 16 MHz
       inside the control window at every corner.
     - ``tune`` at all three corners (row lock_voltage) and at slow with 30
       samples (tuning_mismatch), ``pm``
   * - D4
     - With the half-period sampling delay the phase margin was 42 to 43
       degrees at the fast corner.
     - medium
     - ICP = 10 uA, R_F = 33 kOhm, C1 = 60 pF, C2 = 0.8 pF.
     - ``pm`` at every corner (loop_phase_margin)
   * - D5
     - From a discharged filter the slow corner took 41 to 61 reference
       cycles to CLK_READY, because ICP/C1 is fixed by the loop dynamics.
     - high
     - On enable a detector flags VCTRL below about 0.3 V, and C1 and VCTRL
       are preset to VREF before RUN. A held VCTRL is never touched.
     - ``loop`` at slow (cold_lock), ``wake`` prints vctrl_step_mv at every
       corner
   * - D6
     - With EN high during the supply ramp, the release flops and the lock
       detector could start in any state, so CLK_READY could rise over a cold
       oscillator.
     - high
     - BIAS_OK holds the release flops cleared, so power-up takes the
       EN-rising path.
     - ``bias`` with a supply ramp from both states of the release flops
       (bias_startup, own row release_order)
   * - D7
     - EN falling inside a CLK pulse collapsed the comparator's bias and cut
       the pulse to 1 to 4 ns.
     - medium
     - Split power-down: the pump and detector stop at once, the oscillator,
       clkout and bias only after the output gate has closed.
     - ``wake`` with EN falling inside a CLK pulse (wake_runt)
   * - D8
     - The bias start-up had no margin against 100 ns, and RUN did not wait
       for it.
     - medium
     - 50 ns at typical, 80 ns at slow, and RUN waits for BIAS_OK.
     - ``bias`` at every corner (bias_startup), ``wake`` (wake_lock)
   * - D9
     - The lock detector counted the reset state of the window flops as a
       compare, so CLK_READY came after three real compares.
     - low
     - Both window flops reset to the slipped state.
     - ``wake`` and ``loop`` print ready_cycles; the lock detector's own
       bench is not built yet (pending)
   * - D10
     - The leakage budget on VCTRL was off by a factor of 1000.
     - low
     - The budget is 2.9 nA for 2.4 mV in 50 us on 61 pF, and 0.27 nA for
       the 5 mV in 1 ms stretch row.
     - ``droop`` prints leak_na, ``wake`` prints vctrl_step_mv and
       sleep_change_mv
   * - D11
     - The centre-period formula was inverted and sized a 48 MHz oscillator.
     - low
     - With ITH = IT/2 the centre period is C_R R_TH + t_d.
     - ``tune`` prints f_vref_mhz

2 Second review
===============

A second reading of the plan found three more cases, each entered here with
the design's answer and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output gate's latch closed on the rising comparator pulse while
       CLK_READY and EN changed on other clocks, so a pulse could rise as
       the latch input changed and CLK could carry a partial pulse.
     - high
     - CLK_READY passes two flops on OSC's falling edge before the gate, the
       gate opens and closes only while OSC is low, and the oscillator keeps
       running until the synchronised enable is low.
     - ``gate`` switches CLK_READY 0.3, 0.1 and 0 ns either side of both
       OSC edges (own row gate_runt), ``wake`` (wake_runt)
   * - R2
     - A preset T-switch from a VREF follower has too little gate drive near
       VREF at the slow corner, so the cold-start preset stalls a few tenths
       of a volt short and the cold lock misses 40 cycles.
     - high
     - The preset charges C1's top plate from VDD through PMOS switches and a
       3.5 kOhm res_high_po, isolated like the pump's up leg, and an NMOS
       comparator at VREF stops it.
     - ``loop`` at slow (cold_lock)
   * - R3
     - VREF tracking the NMOS threshold, on top of the RC corners, put the
       fast corner's lock voltage near 0.45 V and the slow one near 1.05 V.
     - medium
     - VREF is the pair's gate drop plus an IB R_V drop, which is smallest
       at slow and largest at fast, so VREF rises from slow to fast and
       offsets the RC spread.
     - ``tune`` at every corner (own row lock_voltage) and at slow with 30
       samples (tuning_mismatch), ``pm`` prints vctrl_16m_v

3 First landing
===============

The first landing of the whole loop was read against the specification and
its decks were rerun at single corners. Its findings are listed here with
the fix the design now carries and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At fast and at tt with 85 C, detector and divider flops flipped inside
       one time point with no input edge, so DN stayed high for 125 ns, the
       loop slipped and CLK_READY never rose at 85 C.
     - high
     - ``chgtol=1e-15`` and KLU in ``[spice] options`` for every bench, and
       one 26-device transmission-gate flop in ``circuits/gates.spice``,
       shared by div4, pfd, ctrl and clkout, in place of ten six-NAND3 flops.
     - ``loop`` at every corner, ``wake`` at every corner (85 C);
       ``make fidelity`` reruns them with chgtol a decade lower and lists
       flop edges with no cause: no such edge, and every figure within its
       target of CI's (doc/fidelity.rst)
   * - L2
     - The wake bench measured CLK_READY only after the second enable, so at
       tt and fast its figures described a loop that never locked, and its
       step limit differed from the loop bench's.
     - high
     - The wake bench fails unless CLK_READY rose before sleep, and prints
       VCTRL at sleep entry, the steps at sleep entry and at wake, and the
       current asleep. Loop and wake share the 2 ns step limit.
     - ``wake`` at every corner (wake_lock, wake_runt)
   * - L3
     - Start-up was shown only from 0.9 V with ideal stand-ins, and on a
       1 us ramp from 0 V at slow BIAS_OK rose with IB at 92 % of its final
       value.
     - medium
     - The supply ramps from 0 V in the top cell at 1 us and at 100 us, from
       both states of the release flops, and RUN must rise after IB has
       settled within 1 %.
     - ``bias`` at every corner (bias_startup, own row release_order)
   * - L4
     - The cycle-to-cycle spread measure passed every case with its abs()
       removed, and the settling, ready-cycle, tuning-search and pm parsing
       code had no known-answer case.
     - medium
     - Known-answer, worst-pick-in-both-orders and must-fail cases for each
       measurement the project writes.
     - ``make check`` (``tests/run.tcl``, ``tests/pm_test.tcl``)
   * - L5
     - Release timing was simulated at one enable phase only.
     - medium
     - The enable phase is swept over one reference period at slow and 85 C,
       and the wake bench runs the worst phase.
     - ``make en-phase`` (doc/en_phase.rst: at most 6.76 cycles measured,
       6.89 bounded), ``wake`` at 62 ns (wake_lock)
   * - L6
     - The sleep current was measured from power-up with EN low, so no latch
       passed through a run and a sleep entry.
     - medium
     - The sleep bench runs the bias, saw, divider and pump for two
       reference cycles of RUN, enters sleep 3 ns after a reference edge
       and averages the supply current over the last 10 us of 20 us
       asleep; the wake bench, which sleeps once locked, inside a CLK
       pulse, prints its own current asleep too.
     - ``sleep`` at tt, 85 C (sleep_current)
   * - L7
     - The README claimed -40 to 85 C while the 85 C rows were pending, and
       a centre frequency set by passives only, while the reset pulse is
       7 % of the period.
     - low
     - The README states what was run at 85 C and the reset pulse at each
       corner.
     - ``tune`` prints reset_ns at every corner
   * - L8
     - One loop run took 20 to 40 minutes of a core, and CI 41 minutes.
     - high
     - Compact shared flops (26 devices in place of 36, and the circuit's
       equations from 4080 to 3510), KLU, and a loop record that ends
       7.15 us after CLK_READY. A 2 us record of the loop at fast ran 1.4
       times faster in the device load with the new flops.
     - CI wall time and bench times in the closing records; ``ci_time`` in
       signoff/pending while over the aim
   * - L9
     - CLK is high for 6.9 ns of 62.5 ns at tt.
     - note
     - No limit applies; the high time is stated at each corner.
     - ``gate`` prints high_ref

4 Crossed corners
=================

The blocks' shortest benches were run at the crossings of the ranges that
the locked corners do not reach (doc/crossed.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With ss transistors, low resistors and low MIM at 1.5 V and -40 C
       the oscillator's gain is three times that of slow, the loop crosses
       unity at 828 kHz and the phase margin is 39.3 deg against 45.
     - high
     - Not yet in the tree: a lower pump current at every corner
       (doc/attempts.rst, section 5) or a pump current that follows the
       ramp current. Listed in signoff/pending.
     - ``make crossed`` (pm at ss_rc_low)

5 Second release plan
=====================

The plan of the second release was reviewed by hand against the landed
netlists. Its findings are entered here with the design's answer and the
run that covers it. Findings that belong to later steps of the release are
listed with the step that carries them.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An extra REF edge shortens the period in progress by 6 to 7 %, and
       the gate closing on OSC's falling edges delivers it and one more
       pulse.
     - critical
     - The gate closes through a latch that is open only while OSC and CLK
       are both low, on CLK_READY itself, within the compare that slips.
     - ``loop`` at every corner, rows slip_period and slip_runt, judged on
       every delivered period from the disturbing edge on
   * - P2
     - Neither a narrow release window nor a lower loop gain met both the
       wake and the cold lock.
     - high
     - Open. The narrow window with the VCTRL steps netting within 1 mV
       belongs to the loop-dynamics step of the release.
     - not yet run; listed in signoff/pending
   * - P3
     - A down-spread by ramp taps must wrap, and each wrap steps the phase.
     - high
     - Open. The centred spread of the spread-spectrum step.
     - not yet run; listed in signoff/pending
   * - P4
     - With a 50 % duty CLK the gate still timing on OSC would cut pulses.
     - high
     - The latch already times on NOR(OSC, CLK), the delivered clock's low
       phase. The duty change itself is open.
     - ``gate``, ``gate_off``; the duty rows are listed in signoff/pending
   * - P5
     - Separate slip benches would add over 100 core-minutes to a budget
       already spent.
     - high
     - The slip cases continue the loop bench's locked record, and the wake
       and sleep records are cut to what they measure.
     - the CPU time of the clean-clone CI run of commit bfa494b: 172.1
       core-minutes of ngspice against 300, 24.5 minutes on eight cores
       against 45 (doc/attempts.rst section 6)
   * - P6
     - A narrow release window can be held off by noise that no transient
       shows.
     - medium
     - Open, with P2.
     - not yet run; listed in signoff/pending

6 Built macro
=============

The macro as landed with its model and datasheet was reviewed against the
specification and against what a microcontroller's clock controller will do
to it, with held-out runs at tt. Each finding is listed with its fix or the
reason it is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A lost or extra REF edge left CLK_READY high over a collapsing
       VCTRL and periods from 41.2 to 76.6 ns.
     - critical
     - A fault flop in ctrl, set by SLIP while CLK_READY is high, isolates
       the pump and drops RUN within the compare; the gate's latch closes
       in the same low phase; the next REF edge re-arms the release flops
       (doc/failures/slip_ready_held.rst).
     - ``loop`` at every corner continues its locked record with REF
       stopped for 2 us and one extra REF pulse (rows slip_ready_fall,
       slip_period, slip_runt, slip_vctrl_held, slip_rerelease);
       ``make fidelity`` reruns them with chgtol a decade lower
       (doc/fidelity.rst)
   * - M2
     - With the oscillator stopped, EN falling left CLK_ON high, PD low and
       136.3 uA flowing.
     - high
     - The gate's latch needs no OSC edge to close
       (doc/failures/gate_stopped_osc.rst).
     - ``gate_off`` at every corner (gate_off_clk_on) and at tt, 85 C
       (gate_off_sleep_current); planted fault clkout_close_on_osc
   * - M3
     - CLK is a 5 to 9 ns pulse, a duty of 8 to 14 %.
     - high
     - Open: the second comparator of the duty step.
     - listed in signoff/pending
   * - M4
     - 39.3 deg of phase margin at ss with low R and C, 1.5 V, -40 C.
     - high
     - Open: the loop-dynamics step, with the pump.
     - ``make crossed``; listed in signoff/pending
   * - M5
     - CLK_READY rises while the period still jumps (1.51 % just after it).
     - medium
     - Open: the narrow release window of the loop-dynamics step. The loop
       bench still measures the spread from 2 us after CLK_READY.
     - listed in signoff/pending
   * - M6
     - The pump's match row has been pending for two releases.
     - medium
     - Open: the pump's redesign.
     - ``match`` (pump_match), listed in signoff/pending
   * - M7
     - CI took 90 to 116 minutes on eight cores and 771 core-minutes.
     - high
     - The wake and sleep records are cut, the tuning search and the match
       record are shorter, and the slip cases continue the loop record.
     - the clean-clone CI run of commit bfa494b: 24.5 minutes on eight
       cores and 172.1 core-minutes of ngspice (doc/attempts.rst section 6)
   * - M8
     - Device noise gives about 215 ps rms of cycle-to-cycle jitter.
     - low
     - Open: a filter on VTH with the saw's next drawing.
     - ``make jitter``; noise_jitter_budget in signoff/pending
   * - DS1
     - The documents gave the locked spread and error without their start
       2 us after CLK_READY, the spread's miss at tt alone, and the wake
       without steady VDD and temperature.
     - medium
     - Stated.
     - datasheet sections 4, 5.2, 13; README section 2
