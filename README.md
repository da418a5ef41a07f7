# dubramp

dubramp is a 16 MHz clock macro for a microcontroller on SKY130 1.8 V devices
(nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po). A sawtooth relaxation
oscillator is held at four times a 4 MHz reference by a charge-pump PLL. The
oscillator's period is a ratio of kit resistors times its ramp MIM, so the
centre frequency and the loop bandwidth move only with the passive corners.
Asleep, every branch is cut and the filter's charge is held behind the pump's
isolated legs. On enable the ramp and the divider restart together on a
reference edge, so the loop wakes in phase at its old frequency and only has
to prove lock before CLK_READY releases the clock. It runs from 1.5 to 1.95 V
and -40 to 85 C, with no trim.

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
| CLK_READY | output    | high after four agreeing reference cycles          |

## 2 Results

Every figure below is on the schematics, since no block is drawn yet. The
figures come from `bash .ci/run` on a clean clone of this tree, which ran
`signoff run -j 16 signoff/dubramp.toml` and ended in SIGNOFF OPEN after 41
minutes. Rows that are not met stand in `signoff/pending`.

The following table gives each row of the specification and the project's own
rows, with the bench that measured it. A dash means the run printed no value.

| Row | Limit | tt | slow | fast | Bench |
|-----|-------|----|------|------|-------|
| Locked frequency error, 20 reference cycles | 0.3 % | 0.0002 | 0.0002 | - (pending) | loop |
| Enable to CLK_READY, filter discharged | 40 cycles | 18.4 | 27.4 | 47.4, run void (pending) | loop |
| Cycle-to-cycle period spread | 1.5 % | 0.08 | 0.11 | - (pending) | loop |
| Running current, 1.8 V, 27 C | 300 uA | 137.0 | | | loop |
| Enable to CLK_READY after 50 us asleep, 85 C | 8 cycles | - (pending) | 6.6 | - (pending) | wake |
| Runt pulses across sleep and wake, 85 C | 0 | - (pending) | 0 | - (pending) | wake |
| Sleep current, 1.8 V, 85 C | 0.5 uA | 0.0019 | | | sleep |
| VCTRL at 16 MHz, 30 mismatch samples | 0.45 to 1.05 V | | 0.840 to 0.974 | | tune |
| Phase margin with the sampling delay | 45 deg min | 57.2 | 61.1 | 51.5 | pm |
| Reference settled within 1% | 100 ns | 28.8 | 46.8 | 86.9 | bias |
| Model lock time against transistors | 10 % | not built | | | model |
| Lock detector bench, reset test, flow | 0 | not built | | | lockdet_* |
| Lock at 1.4 V (stretch) | 0.3 % | | 0.0004 | | loop |
| VCTRL droop in 1 ms asleep (stretch) | 5 mV | | | 0.13 | droop |
| Noise jitter, .noise estimate (stretch) | reported | not built | | | jitter |
| RUN after the reference settles at power-up (own) | 0 ns min | 396 | 631 | 364 | bias |
| CLK at power-up before CLK_READY (own) | 0.2 V | 0.050 | 0.051 | 0.049 | bias |
| Runts with CLK_READY at OSC edges (own) | 0 | 0 | 0 | 0 | gate |
| VCTRL at 16 MHz, nominal devices (own) | 0.45 to 1.05 V | 0.843 | 0.892 | 0.775 | tune |

The loop locks at tt and slow from a discharged filter. At 85 C the lock
detector never releases CLK_READY at tt and fast, although the control voltage
settles and holds, and the fast loop loses CLK edges late in its run. These
misses and their attempts are recorded in `doc/attempts.rst`.

## 3 Commands

`make sim` runs the whole loop at the typical corner from a discharged filter
and prints its lock. `make test` runs everything CI runs: the measurement
tests in `tests/`, then `signoff run` on every configuration in `signoff/`,
and it prints `signoff/pending`. `.ci/run` installs what is missing and calls
`make test`.

The project needs these tools of the machine image, which no package registry
serves:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog 13 | the lock detector inside the transistor benches |
| SKY130A under `PDK_ROOT` | device models and the clkbuf_4 loads |

## 4 Files

| Folder | Contents |
|--------|----------|
| circuits | one SPICE subcircuit a block, and `dubramp.spice`, the top that benches include |
| rtl | `dubramp_lockdet.sv`, the lock detector |
| benches | the ngspice decks, the phase-margin command bench and the d_cosim wrapper |
| signoff | the configuration, the copy of the locked limits, and `pending` |
| doc | the design review table and the design failure notes |
| tests | measurement cases with known answers |
