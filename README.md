# dubramp

dubramp is a 16 MHz clock macro for a microcontroller on SKY130 1.8 V devices
(nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po). A sawtooth relaxation
oscillator is held at four times a 4 MHz reference by a charge-pump PLL. The
oscillator's period is a ratio of kit resistors times its ramp MIM, so the
centre frequency and the loop bandwidth move only with the passive corners.
Asleep, every branch is cut and the filter's charge is held behind the pump's
isolated legs. On enable the ramp and the divider restart together on a
reference edge, so the loop wakes in phase at its old frequency and only has
to prove lock before CLK_READY releases the clock. It is designed for 1.5 to
1.95 V and -40 to 85 C, with no trim; section 2 lists what has been
simulated where.

## 1 Block diagram

The signal path runs from the reference and the oscillator through the
detector and the pump to the held filter node, which tunes the oscillator.

```
 REF ─►┌──────┐ REFI ┌──────────────┐ UP,DN ┌────────────────┐ VCTRL ┌─────┐
 EN ──►│ ctrl │─────►│ pfd + window │──────►│ cp, T-switched │──┬───►│ lpf │
       └──┬───┘  RUN └──────────────┘       └────────────────┘  │    └─────┘
          │RUN,PD       ▲ FB      │ SLIP                        │
          ▼             │         ▼                             │
       ┌──────┐      ┌──────┐  ┌─────────┐ CLK_READY            │
       │ bias │      │ div4 │  │ lockdet │─────────┬─► CLK_READY │
       └──┬───┘      └──────┘  └─────────┘         ▼            │
          │ IB, BIAS_OK ▲ OSC                  ┌────────┐       │
          └────────────►│◄── saw: V-to-I, ramp, comparator ◄────┘
                        └──────────────────────┤ clkout ├──► CLK
                                               └────────┘
```

The macro has six pins, listed in the following table.

| Pin       | Direction | Description                                        |
|-----------|-----------|----------------------------------------------------|
| VDD       | supply    | 1.5 to 1.95 V                                      |
| VSS       | ground    |                                                    |
| REF       | input     | 4 MHz CMOS reference                               |
| EN        | input     | high runs, low sleeps, asynchronous                |
| CLK       | output    | 16 MHz pulses, low until CLK_READY, four clkbuf_4 loads |
| CLK_READY | output    | high after four agreeing reference cycles, low within one reference period of a lost or extra REF edge |

## 2 Results

The saw core is drawn (layout/saw.tcl) and every bench of
`signoff/dubramp.toml` simulates its extracted netlist; the other blocks are
schematics with junction areas and estimated wire loads. Figures marked CI
come from `bash .ci/run` on a clean clone of commit 31c9de9 (an empty HOME,
CI=true, 32 minutes 52 seconds on eight cores and 212.7 core-minutes of
ngspice, with one run of `make fidelity` sharing the machine); the run of
commit 69cf902, whose circuits and benches differ only in a check of the
loop record's end, gave every figure the same in 30 minutes 8 seconds and
209.7 core-minutes, and doc/attempts.rst section 6 gives the time of each
bench. The other cells name the run that made them. Rows that are not met stand in
`signoff/pending`, with their reasons.

The following table gives each row of the specification and the project's
own rows, with the bench that measured it. The wake and sleep rows, and the
whole fast corner, run at 85 C; tt runs at 27 C and slow at -40 C.

| Row | Limit | tt | slow | fast | Bench |
|-----|-------|----|------|------|-------|
| Locked frequency error, 20 reference cycles from 2 us after CLK_READY | 0.3 % | 0.0052 (CI) | 0.0009 (CI) | 0.0012 (CI) | loop |
| Enable to CLK_READY, filter discharged | 40 cycles | 19.4 (CI) | 27.4 (CI) | 31.4 (CI) | loop |
| Cycle-to-cycle period spread, 20 reference cycles from 2 us after CLK_READY | 1.5 % | 0.50 (CI) | 0.12 (CI) | 0.30 (CI) | loop |
| Running current, 1.8 V, 27 C | 300 uA | 166.0 (CI) | | | loop |
| Enable to CLK_READY after 50 us asleep, 85 C, VDD and temperature as when EN fell | 8 cycles | 6.76 (CI) | 6.76 (CI) | 5.76 (CI) | wake |
| Runt pulses across sleep and wake, 85 C | 0 | 0 (CI) | 0 (CI) | 0 (CI) | wake |
| Sleep current, 1.8 V, 85 C | 0.5 uA | 0.0052 (CI) | | | sleep |
| VCTRL at 16 MHz, 30 mismatch samples | 0.45 to 1.05 V | | 0.8665 to 0.9684 (CI) | | tune |
| Phase margin with the sampling delay | 45 deg min | 57.3 (CI) | 61.1 (CI) | 51.2 (CI) | pm |
| Reference settled within 1 % | 100 ns | 46.4 (CI) | 57.8 (CI) | 39.6 (CI) | bias |
| Model lock time against transistors | 10 % | 0.03 (CI) | 0.03 (CI) | 0.02 (CI) | model |
| Lock detector bench failures, unknowns after reset, route violations | 0 | 0, 0, 0 (CI) | | | lockdet_* |
| Lock detector worst setup and hold slack, slow and fast, 5 % derate | 0 ns min | 122.49, 0.20 (CI) | | | lockdet_flow |
| Lock at 1.4 V (stretch) | 0.3 % | | 0.0043 (CI) | | loop |
| VCTRL droop in 1 ms asleep (stretch) | 5 mV | | | 0.13 (CI) | droop |
| Cycle-to-cycle jitter, .noise estimate (stretch) | reported | 215.0 ps (CI) | 193.9 ps (CI) | 225.5 ps (CI) | jitter |
| RUN after IB settles, EN step and 1 us ramp (own) | 0 ns min | 404.5 (CI) | 616.6 (CI) | 411.0 (CI) | bias |
| CLK at power-up before CLK_READY (own) | 0.2 V | 0.137 (CI) | 0.164 (CI) | 0.115 (CI) | bias |
| Runts with CLK_READY at OSC edges (own) | 0 | 0 (CI) | 0 (CI) | 0 (CI) | gate |
| CLK_ON low after EN falls, oscillator stopped (own) | 1000 ns | 2.39 (CI) | 3.51 (CI) | 2.08 (CI) | gate_off |
| Supply current 1 us after EN falls, oscillator stopped, 85 C (own) | 0.5 uA | 0.0133 (CI) | | | gate_off |
| VCTRL at 16 MHz, nominal devices (own) | 0.45 to 1.05 V | 0.8317 (CI) | 0.9149 (CI) | 0.7483 (CI) | tune |
| Pump up and down match, 30 samples (own) | 3 % | 8.26, pending (CI) | 11.16, pending (CI) | 6.63, pending (CI) | match |
| Loop filter zero 1/(2 pi R_F C1) (own) | 50 to 120 kHz | 80.33 (CI) | 65.25 (CI) | 102.27 (CI) | lpf |
| Lock window less reset pulse, 30 samples (own) | 1.5 ns min | 4.33 (CI) | 7.26 (CI) | 3.06 (CI) | match |
| CLK_READY low after a lost or extra REF edge (own) | 250 ns | 8.00, 7.84 (CI) | 14.03, 13.17 (CI) | 6.03, 6.05 (CI) | loop |
| Delivered period from the disturbing edge on, off the locked mean (own) | 1.5 % | 0.15, 0.41 (CI) | 0.29, 0.43 (CI) | 0.13, 0.45 (CI) | loop |
| Runts across both disturbances (own) | 0 | 0 (CI) | 0 (CI) | 0 (CI) | loop |
| VCTRL when RUN rises again, less its value before (own) | -2 to 2 mV | 1.10, 0.52 (CI) | 0.27, 0.54 (CI) | 1.67, 1.20 (CI) | loop |
| CLK_READY after the first REF edge back (own) | 16 cycles | 6.01, 6.01 (CI) | 6.01, 6.01 (CI) | 6.01, 6.01 (CI) | loop |

Where a cell holds two figures, the first is for REF stopped low for 2 us
and the second for one extra 20 ns REF pulse. The saw core's configuration,
`signoff/dubramp_saw.toml` with its row saw_tuning, ended in SIGNOFF PASS in
the same CI run, with DRC and LVS clean and an area of 9785 um2. The only
row missed in CI is the pump's match, which is pending.

Once CLK_READY has risen, a compare outside the lock window can only come
from a disturbance of the reference. It sets a fault latch in ctrl within
that compare, which isolates the pump as asleep and drops RUN, so
CLK_READY falls and the output gate closes through a latch that is open
only while OSC and CLK are both low. The next rising reference edge clears
the fault, and the loop is released as at a wake. The same latch closes
the gate without an OSC edge, so EN falling reaches the sleep current even
with the oscillator stopped. The VCTRL figure of the slip rows includes
the drop across R_F that the running ramp draws in lock and that is gone
while the ramp is held (1.8 to 3.2 mV at tt in a scratch run, datasheet
section 5.3).

The transistor-dependent part of the period is the reset pulse, which the
tune bench prints as reset_ns, against a 62.5 ns period: 6.79, 9.22 and
5.10 ns at tt, slow and fast in the CI run.

At the crossings of the ranges that the locked corners do not reach
(`make crossed` on the circuits of commit e4482d0, doc/crossed.rst), every
block bench held its rows except the phase margin at ss with low resistors
and MIM, 1.5 V and -40 C: 39.3 deg against 45, where the oscillator's gain
is three times that of slow. That case stands in `signoff/pending`.

On slower supply ramps with EN high (`make slow-ramp` on the circuits of
commit e4482d0), RUN rose 1048.8 to 3082.6 ns after IB had settled on 20 us
and 100 us ramps at every corner, with CLK at most 0.122 V before
CLK_READY. These ramps run outside CI and have not been rerun since the
fault latch and the latch gate changed ctrl and clkout.

`make fidelity` (doc/fidelity.rst) reran the loop at every corner, with
both reference disturbances, and the wake at fast with chgtol a decade
below CI's, on the circuits of this release: CLK_READY moved by at most
0.00003 cycles, the slip figures stayed inside their rows (the largest
change 0.36 mV in the VCTRL figure at fast), and no saved flop or latch
output changed state without a clock, clear or input edge.

The EN phase sweep (`make en-phase` on the circuits of commit e4482d0,
doc/en_phase.rst) gave at most 6.76 cycles from EN to CLK_READY at slow and
85 C, with no runt pulse. In the CI run's wake bench at 85 C, which starts
near each corner's lock voltage, VCTRL moved 3.01, 3.06 and 3.15 mV at tt,
slow and fast between 5 ns before and 1 us after the sleep entry, and
-0.18, -0.50 and -0.15 mV at the wake, and the macro drew 0.0043, 0.0022
and 0.014 uA asleep.

## 3 Commands

`make sim` runs the whole loop at the typical corner from a discharged filter,
then the reference disturbances, and prints its figures after about 20
minutes of one core (it says so before it starts). `make test` runs everything CI runs: it draws the saw
core in Magic, runs the measurement tests in `tests/`, then `signoff run` on
every configuration in `signoff/`, and it prints `signoff/pending`. `.ci/run`
installs what is missing and calls `make test`.

`python3 tools/cpu_sample.py OUT.csv -- bash .ci/run` runs CI and prints the
CPU minutes of every ngspice run it starts, by bench, with its wall time.

Longer design runs stay out of CI, and their results are recorded in `doc/`.

| Target | What it runs |
|--------|--------------|
| `make en-phase` | enable from sleep at ten phases of the reference, slow and 85 C (doc/en_phase.rst) |
| `make fidelity` | loop at every corner and wake at fast with chgtol a decade lower, and a search for flop edges with no cause |
| `make crossed` | each block's shortest bench at the crossings of the ranges in `sweeps/crossed.toml` (doc/crossed.rst) |
| `make slow-ramp` | power-up with EN high on 20 us and 100 us supply ramps at every corner, from both states of the release flops |
| `make jitter` | the .noise estimate of cycle-to-cycle jitter at every corner, for the stretch row noise_jitter |
| `make model-records` | the real-number model's wake after 1 ms asleep and its lock from each end of the lock-voltage window, at every corner, from the last sign-off run's parameters |
| `make doc/layout_saw.png` | the picture of the drawn core |
| `make doc/tuning.png` | the datasheet's plots, from the last sign-off run and `make model-records` (needs matplotlib) |

The project needs these tools of the machine image, which no package registry
serves:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog 13 | the lock detector inside the transistor benches, its testbench and reset test, and the real-number model |
| Magic 8.3 | the drawn saw core, from the kit's device generators |
| OpenROAD-flow-scripts under `FLOW_HOME`, with Yosys and OpenROAD | the lock detector's flow on sky130hd |
| SKY130A under `PDK_ROOT` | device models, device generators and the clkbuf_4 loads |

## 4 Files

| Folder | Contents |
|--------|----------|
| circuits | one SPICE subcircuit a block, `gates.spice` with the shared gates and flop, and `dubramp.spice`, the top that benches include |
| layout | `saw.tcl`, the Magic script of the saw core, and `plot.py`, which draws its picture |
| rtl | `dubramp_lockdet.sv`, the lock detector |
| model | `dubramp.sv`, the real-number model of the loop, its cold-lock and long-record testbenches, and `characterise.tcl`, the model bench |
| flow | the lock detector's OpenROAD configuration, constraints and flow script |
| benches | the ngspice decks, their measurement includes, the phase-margin command bench, the d_cosim wrapper, and the lock detector's testbench and reset test |
| signoff | the configurations of the macro and of the drawn saw, the copy of the locked limits, and `pending` |
| sweeps | the crossed corners of `make crossed` and `crossed_table.py`, which writes their table from its logs |
| doc | the datasheet and its plots with `plots.py`, which draws them, the design review table, the enable-phase sweep, the crossed corners, the fidelity run, the attempts at missed limits, the design failure notes and the layout picture |
| tests | measurement cases with known answers, and the planted faults |
| tools | `cpu_sample.py`, which samples the CPU time of the simulations that a command starts |
