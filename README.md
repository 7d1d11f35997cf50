# ocarectifier

ocarectifier is a 13.56 MHz regulating active rectifier in IHP SG13G2. It turns the carrier on a receiver tank
into an untrimmed, regulated 2.5 V for 40 uA to 10 mA, with no regulator after it. In every half-cycle of the
carrier it decides how long the PFET active diode of that side may conduct, timed from a clock recovered from
the carrier itself: the technique of V. Talla and J. R. Smith, "Design and Analysis of Rectifying and Regulating
Rectifier with PWM and PFM modes", section II.

```
         rfa ──┬──────────────┬───────────────────────────────┐
               │  power_stage │  NFET pair, PFET active diodes ├── vout (1 uF outside)
         rfb ──┴──────┬───────┘  vmax rail, level shifters     │
                      │ ga gb                                  │
   clkrec (x2) ── ca cb ──► ocarect_ctrl ◄── pwm ── pwmcmp ◄── vea ── erramp ◄── vout, vref
                      │ saw_rst                    ▲
                      └──────► sawtooth ── saw ────┘
   bias: vref across rppd ──► ib0..ib4, vbase, vtop
```

The tank terminals rfa and rfb swing between ground and the carrier's peak. The cross-coupled hv NFETs clamp
whichever terminal is low. A clock-recovery comparator on each side (clkrec) raises ca or cb while its terminal
is above vout. At the rise of ca the control logic turns the A PFET on if the PWM comparator allows it, and the
sawtooth starts its ramp. The PFET is turned off when the ramp crosses the error voltage vea. The sawtooth trims
its own charging current at every reset, so that the ramp spans the window, and vea therefore commands a fraction
of the window whatever the amplitude, frequency and corner. A clamp in the error amplifier keeps that fraction at
or below 0.48, so the PFET is always off before the window closes. At light load vea sits at the ramp's base and
the loop skips half-cycles.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| rfa, rfb | inout | 0 to 3.5 V | tank terminals |
| vout | output | 2.5 V | regulated output, 1 uF outside |
| vdd | supply | 1.08 to 1.32 V | control supply |
| vref | input | 0.8 V | reference, at most 1 uA drawn |
| rst_n | input | VDD logic | low holds both PFETs off and the sawtooth at its base |
| vss | ground | 0 | |

## Results

The figures come from the schematic netlists (no layout is drawn yet), in the run of `signoff run
signoff/ocarectifier.toml` that `.ci/run` made in a clean clone on 2026-12-20 (65 minutes on 8 cores). The
efficiency and undershoot windows were then narrowed to whole carrier periods and to the last three periods
before the step; the figures marked * are those of the same waveforms measured again by the current code.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Output at 3.3 V and 10 mA, tt | 2.425 to 2.575 V | 2.5046 V | tt | met |
| Output at 3.3 V and 10 mA, every corner | 2.425 to 2.575 V | 2.5046 to 2.5068 V | all | met |
| Output at 40 uA and 10 mA, 3.0 and 3.4 V | 2.425 to 2.575 V | 2.5005 to 2.5083 V | 8 of 12 points | open, 4 points without a figure |
| Output under mismatch | 2.425 to 2.575 V | 2.4974 to 2.5191 V | samples that finished | open, some samples without a figure |
| Step undershoot, 40 uA to 10 mA | at most 120 mV | 0.5 to 3.6 mV * | 3 of 6 points | open, 3 points without a figure |
| Step settling within 25 mV | at most 10 us | 0 us | 3 of 6 points | open, 3 points without a figure |
| Efficiency at 3.3 V and 10 mA | at least 70 % | 64.2 % tt, 64.1 % ss_cold, 55.0 % ff_hot * | all | missed |
| Line regulation, 3.0 to 3.4 V at 10 mA | at most 40 mV | 3.9 to 7.3 mV | all | met |
| Control power, tt | at most 500 uW | 270 to 277 uW | 3 of 4 points | open, 1 point without a figure |
| Device stress at 3.4 V | at most 3.6 V | 3.35 to 3.51 V | 4 of 6 points | open, 2 points without a figure |
| Error amplifier phase margin | at least 45 deg | 63.9 to 78.8 deg | all | met |
| Bias phase margin | at least 45 deg | 79.7 to 80.2 deg | all | met |
| Bias start-up from a 1 us supply ramp | at most 10 us | 0.97 to 2.37 us | all | met |
| Loop phase margin, model; model against transistors | | | | not built yet |
| Logic bench, reset, route and slack | | | | not built yet |

A point without a figure is a whole-circuit run that ngspice stopped with "timestep too small", or a 40 uA run
whose window held no packet, which fails by design. Every open row is listed in `signoff/pending` with its reason,
and doc/design_notes.md gives the block figures and the design failures met on the way.

## Using it

You need the machine's `signoff` command, ngspice, and the IHP SG13G2 PDK under `$PDK_ROOT`. signoff is the
project's sign-off tool: it runs the benches at every corner and holds each figure to the specification. Only a
run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items in `signoff/pending`.

    make demo     # the whole circuit at the typical corner, 3.3 V amplitude and 10 mA: VOUT, efficiency, control power
    make test     # build, pytest, then signoff run on every configuration in signoff/

CI runs `.ci/run`, which installs the packages, runs `make test` and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file, and the top level `ocarect.spice` that the benches include |
| benches/ | ngspice testbenches, one a bench of `signoff/ocarectifier.toml` |
| python/ocarect/ | measurements of the whole-circuit benches (efficiency, droop, settling, ripple, stress) |
| tests/ | pytest tests of the measurements, on synthetic waveforms in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design notes and the design review |
