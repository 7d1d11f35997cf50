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
                      │ saw_rst   ▲   └──► light        ▲
                      │           │ trim_dn             │
                      └──────► sawtooth ── saw ─────────┘
   bias: vref across rppd ──► ib0..ib4, vbase, vtop
```

The tank terminals rfa and rfb swing between ground and the carrier's peak. The cross-coupled hv NFETs clamp
whichever terminal is low. A clock-recovery comparator on each side (clkrec) raises ca or cb while its terminal
is above vout. At the rise of ca the control logic turns the A PFET on if the PWM comparator allows it, and the
sawtooth starts its ramp. The PFET is turned off when the ramp crosses the error voltage vea. The sawtooth trims
its own charging current at every reset, so that the ramp spans the window, and vea therefore commands a fraction
of the window whatever the amplitude, frequency and corner. A clamp in the error amplifier keeps that fraction at
or below 0.48, so the PFET is always off before the window closes. At light load vea sits at the ramp's base and
the loop skips half-cycles. After reset the logic keeps both PFETs off until the trim's first down pulse shows
that the ramp reaches its top, and it raises light while any of the last 16 half-cycles was skipped.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| rfa, rfb | inout | 0 to 3.5 V | tank terminals |
| vout | output | 2.5 V | regulated output, 1 uF outside |
| vdd | supply | 1.08 to 1.32 V | control supply |
| vref | input | 0.8 V | reference, at most 1 uA drawn |
| rst_n | input | VDD logic | low holds both PFETs off and the sawtooth at its base |
| light | output | VDD logic | high while at least one of the last 16 half-cycles was skipped |
| vss | ground | 0 | |

## Results

The figures come from the run of `signoff run` on both configurations that `.ci/run` made of commit 7d99d77 in a
clean clone with an empty HOME on 2026-12-21. That is the first run with the finished control logic in the whole
circuit. Its spec check took 1739 s on 8 cores, shared with datasheet runs outside CI. The `.ci/run` of commit
fa083d6, with the same circuits and the open row below in `signoff/pending`, gave the same figures, ended
SIGNOFF OPEN for ocarectifier and SIGNOFF PASS for power_stage, and took 2451 s on 8 cores (spec check 1574 s). The model rows come from the
averaged model, fitted at each corner to its own transistor runs, and the logic rows from Icarus and the stock flow.
Every whole-circuit figure simulates the drawn power stage, extracted with its wiring capacitance (`make layout
pex`), the other blocks as schematic netlists, the control logic's gating as the routed netlist's kit cells, and its
hold-off and skip history in Verilator through d_cosim. signoff's own table calls such mixed runs "schematic". The
block figures are from the schematics, except `stage_off`, which the power stage's own configuration runs on the
extracted layout.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Output at 3.3 V and 10 mA, tt | 2.425 to 2.575 V | 2.5065 V | tt | met |
| Output at 3.3 V and 10 mA, every corner | 2.425 to 2.575 V | 2.5065 to 2.5083 V | all | met |
| Output at 40 uA and 10 mA, 3.0 and 3.4 V | 2.425 to 2.575 V | 2.5053 to 2.5082 V | all | met |
| Output under mismatch, 4 samples | 2.425 to 2.575 V | 2.5086 to 2.5188 V in 46 of 48 runs | all | open, 2 runs gave no value |
| Step undershoot, 40 uA to 10 mA | at most 120 mV | 3.6 to 7.3 mV | all | met |
| Step settling within 25 mV | at most 10 us | 0 us (never left the band) | all | met |
| Efficiency at 3.3 V and 10 mA | at least 70 % | 82.4 % tt, 80.8 % ss_cold, 81.9 % ff_hot | all | met |
| Efficiency, stretch | at least 80 % | same | all | met |
| Line regulation, 3.0 to 3.4 V at 10 mA | at most 40 mV | 0.69 mV tt, 0.44 mV ss_cold, 0.50 mV ff_hot | all | met |
| Control power, tt | at most 500 uW | 259 to 286 uW | tt | met |
| Device stress at 3.4 V | at most 3.6 V | 3.47 to 3.52 V | all | met |
| Error amplifier phase margin | at least 45 deg | 63.9 to 78.8 deg | all | met |
| Bias phase margin | at least 45 deg | 79.7 to 80.2 deg | all | met |
| Bias start-up from a 1 us supply ramp | at most 10 us | 0.97 to 2.37 us | all | met |
| Loop phase margin at 40 uA, model | at least 45 deg | 64.2 tt, 63.5 ss_cold, 55.4 ff_hot | all | met |
| Loop phase margin at 10 mA, model | at least 45 deg | 77.9 tt, 89.7 ss_cold, 70.3 ff_hot | all | met |
| Model against the open-loop sweep | at most 5 % | 0.126 tt, 0.156 ss_cold, 0.054 ff_hot | all | met |
| Model against transistors, step undershoot | at most 20 % | 1.0 tt, 3.6 ss_cold, 5.7 ff_hot | all | met |
| Logic testbench failures and unknown bits after reset | 0 | 0 and 0 | RTL and routed gating | met |
| Logic route violations | 0 | 0 | stock flow | met |
| Logic slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.137 and 0.122 ns | stock flow | met |

Two of the 48 mismatch runs gave no figure: at ss_cold, 3.0 V, 40 uA, sample 2 the level search's operating point
failed, and at ss_cold, 3.4 V, 10 mA, sample 1, where 10 mA is served by skipping half-cycles, the window drifted
2.03 mV against the settling test's 2 mV. The row stands open in `signoff/pending` with that reason. The four
planted faults are all caught: the integrator capacitor at a tenth brings the loop margin at 40 uA down to 19.3 to
24.3 deg.

Since that run, `line` ramps the amplitude from 3.0 to 3.4 V within one record, where it compared two runs before.
Run with `signoff sim`, it gave 2.60 mV at tt, 2.88 mV at ss_cold and 0.73 mV at ff_hot, with VOUT moving at most
6.5 mV during the ramp (Design notes, Line regulation). The balanced level of the level search's operating point has a row of
its own over 30 mismatch samples a corner: its mean plus and minus 3 sigma lies within 2.4809 to 2.5344 V, and at
ss_cold one sample found no operating point, which stands open in `signoff/pending`.

The project's own rows on the blocks hold as well, the sawtooth's trim settling included (at most 28
half-cycles, at ff_hot with the 17.4 ns window, against 30). The rectifier's own loss at 40 uA is 0.74 to 1.15 mW
(limit 1.5 mW). With both PFETs off, the drawn power stage passes 0.004 to 0.89 uA into VOUT at 3.4 V (limit
20 uA). Clock recovery trips within -8.8 to +6.9 mV of VOUT over 8 mismatch samples at each corner (limit 15 mV).
The control power leaves out the hold-off register and the skip counters, which run in Verilator. The stock
flow's power report (`make logic-flow`, with its default switching activities) gives 8.6 uW for the whole
logic at its slow corner. Every open item is listed in
`signoff/pending` with its reason, and doc/design_notes.md gives the block figures, the design failures met on the
way, the convergence study, the CPU times and the corner crossings.

## Layout

The power stage is drawn by layout/power_stage.py from the PDK's PCells: 288.4 um by 467.4 um, 0.135 mm2 against the
plan's 0.15 mm2. The A and B devices of the NFET clamp pair and the PFET active diodes alternate in units of two
fingers, the PFETs sit in one n-well on vmax inside an n-tap ring, and the NFETs in a p-tap ring. In the same CI
run, `signoff run signoff/power_stage.toml` found no DRC violation and an LVS match, and passed. The extraction
splits every finger into a device (1139 MOS), which layout/merge_fingers.py merges back into the schematic's 49, so
that the whole circuit simulates the layout at the schematic's cost.

![power stage layout](doc/power_stage_layout.png)

## Using it

You need the machine's `signoff` command, ngspice, Magic, Netgen, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, a Python with the `klayout` module in `$PYTHON_EXE`, and the IHP SG13G2
PDK under `$PDK_ROOT`. signoff is the project's sign-off tool: it runs the
benches at every corner and holds each figure to the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items in `signoff/pending`.

    make demo     # the whole circuit at the typical corner, 3.3 V amplitude and 10 mA: its figures and the rows that apply there
    make test     # build, pytest, the power stage layout and its extraction, the logic's flow, then signoff run on every configuration
    make logic-sim logic-flow   # the control logic's Icarus benches, and the stock OpenROAD flow
    make curves   # datasheet curves over load and amplitude at tt, outside CI; see doc/design_notes.md, Datasheet curves

CI runs `.ci/run`, which installs the packages, runs `make test` and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file, and the top level `ocarect.spice` that the benches include |
| layout/ | the power stage's layout script (`make layout`), the merge of its extracted fingers (`make pex`) and its picture (`make plot`) |
| benches/ | ngspice testbenches, one a bench of `signoff/ocarectifier.toml`; `rectifier.inc` and `level.inc` are the whole-circuit surroundings and the level search that every whole-circuit bench shares |
| python/ocarect/ | measurements of the whole-circuit benches (efficiency, droop, settling, ripple, stress), the averaged model (`model.py`) and its benches (`model_bench.py`) |
| rtl/ | the control logic in SystemVerilog; its sequential part runs in the whole circuit through d_cosim, compiled by Verilator (`make logic-cosim`) |
| logic/ | the logic's testbench and reset test (`make logic-sim`), its stock-flow script (`make logic-flow`) and the generator of the routed gating netlist |
| tests/ | pytest tests of the measurements, on synthetic waveforms in tests/cases/ |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn power stage), the locked limits and the open items |
| crossings/ | block benches at the crossings of the specification's ranges, outside CI (`make crossings`) |
| curves/ | the datasheet runs at tt, outside CI: curves over load and amplitude, the loss split and the load step (`make curves`, `make losses`, `make step`) |
| tests/faults/ | planted faults, each a patch that sign-off applies to a copy |
| doc/ | design notes, the design review, the power stage's layout picture and the datasheet plots (`make plots`) |
