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

The figures come from the run of `signoff run` that `.ci/run` made of commit 21c31ce in a clean clone with an empty
HOME on 2026-12-22. That run ended SIGNOFF FAIL for ocarectifier: the model's step undershoot (below) was missed,
and three rows had runs without a value, which stand open in `signoff/pending`. Its spec check took 3445 s on 8
cores, so `.ci/run` is well over its 60 minutes (Design notes, CPU time). The model rows come from the averaged
model, fitted at each corner to its own transistor runs, and the logic rows from Icarus and the stock flow. Every
whole-circuit figure simulates the drawn power stage, extracted with its wiring capacitance (`make layout pex`), the
other blocks as schematic netlists, the control logic's gating as the routed netlist's kit cells, and its hold-off
and skip history in Verilator through d_cosim. signoff's own table calls such mixed runs "schematic". The block
figures are from the schematics, except `stage_off`, which the power stage's own configuration runs on the
extracted layout.

Every whole-circuit window must show the loop acting. A 40 uA window opens on a burst of packets and must hold
skipped half-cycles after it. A 10 mA window must deliver its load within 1 mA (one packet over the window where
half-cycles are skipped) with vea at least 20 mV below its clamp. The ramp trim must move by no more than two of
its steps over the window. Each run first finds its own trim and vea in a short run (Design notes, Whole circuit).

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Output at 3.3 V and 10 mA, tt | 2.425 to 2.575 V | 2.5053 V | tt | met |
| Output at 3.3 V and 10 mA, every corner | 2.425 to 2.575 V | 2.5048 to 2.5073 V | all | met |
| Output at 40 uA and 10 mA, 3.0 and 3.4 V | 2.425 to 2.575 V | 2.5048 to 2.5085 V | all | met |
| Output under mismatch, 4 samples | 2.425 to 2.575 V | 2.5095 to 2.5193 V in 45 of 48 runs | all | open, 3 runs gave no value |
| Balanced level under mismatch, 30 samples, mean and 3 sigma | 2.425 to 2.575 V | 2.4814 to 2.5344 V | all | met |
| Step undershoot, 40 uA to 10 mA | at most 120 mV | 1.97 to 5.58 mV in 4 of 6 runs | all | open, the two ss_cold runs hold no lowest point |
| Step settling within 25 mV | at most 10 us | 0 us (never left the band) in 4 of 6 runs | all | open, as above |
| Peak after a release from 10 mA to 40 uA | at most 2.575 V | 2.5051 to 2.5150 V | all | met |
| Efficiency at 3.3 V and 10 mA | at least 70 % | 81.7 % tt, 80.5 % ss_cold, 81.1 % ff_hot | all | met |
| Efficiency, stretch | at least 80 % | same | all | met |
| Line regulation, amplitude ramped from 3.0 to 3.4 V at 10 mA | at most 40 mV | 2.18 mV tt, 2.50 mV ss_cold, 0.98 mV ff_hot | all | met |
| Control power, tt | at most 500 uW | 264 to 286 uW | tt | met |
| Rectifier loss at 40 uA | at most 1.5 mW | 0.76 to 1.19 mW | all | met |
| Device stress at 3.4 V, through the step and the release | at most 3.6 V | 3.46 to 3.53 V | all | met |
| Error amplifier phase margin | at least 45 deg | 63.9 to 78.8 deg | all | met |
| Bias phase margin | at least 45 deg | 79.7 to 80.2 deg | all | met |
| Bias start-up from a 1 us supply ramp | at most 10 us | 0.97 to 2.37 us | all | met |
| Loop phase margin at 40 uA, model | at least 45 deg | 64.2 tt, 63.5 ss_cold, 55.4 ff_hot | all | met |
| Loop phase margin at 10 mA, model | at least 45 deg | 77.9 tt, 89.7 ss_cold, 70.3 ff_hot | all | met |
| Model against the open-loop sweep | at most 5 % | 0.126 tt, 0.156 ss_cold, 0.054 ff_hot | all | met |
| Model against transistors, step undershoot | at most 20 % | 82 tt, 223 ss_cold, 129 ff_hot | all | missed, see below |
| Logic testbench failures and unknown bits after reset | 0 | 0 and 0 | RTL and routed gating | met |
| Logic route violations | 0 | 0 | stock flow | met |
| Logic slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.137 and 0.122 ns | stock flow | met |

The model's step undershoot was missed because the transistor step now starts from a burst that leaves vea just
below the skip threshold, while the model still started at rest with vea at the ramp base. The model now starts
from the transistors' vea before the step (commit 6427148). `signoff sim` of `model_step` at that commit gave
1.18 % at tt, 0.45 % at ss_cold and 12.88 % at ff_hot (Design notes, Averaged model). No `.ci/run` has been made
since.

The three mismatch runs without a value are at ff_hot, 3.0 V and 40 uA (samples 2 and 4), where the first run
that finds the sample's skip threshold is served by the conduction angle rather than by skipping, and at ss_cold,
3.0 V and 10 mA (sample 1), whose trim settles 45 mV above the corner's fit. At ss_cold the two steps hold no lowest
point: at 3.0 V VOUT still sinks 0.01 mV/us at the end of the 14.5 us record, 2.6 mV down, because the shortest gate
pulse carries just under 10 mA there, and at 3.4 V VOUT only dithers within 0.5 mV of its level. The reasons stand
in `signoff/pending`.

The project's own rows on the blocks hold as well, the sawtooth's trim settling included (at most 28
half-cycles, at ff_hot with the 17.4 ns window, against 30). With both PFETs off, the drawn power stage passes
0.004 to 0.89 uA into VOUT at 3.4 V (limit 20 uA). Clock recovery trips within -8.8 to +6.9 mV of VOUT over 8
mismatch samples at each corner (limit 15 mV). The control power leaves out the hold-off register and the skip
counters, which run in Verilator. The stock flow's power report (`make logic-flow`, with its default switching
activities) gives 8.6 uW for the whole logic at its slow corner. Long records outside CI (`make records`) show the
loop at 40 uA over 40 us, the step to 12 us and the release to 8 us (Design notes, Long records). Every open item is
listed in `signoff/pending` with its reason, and doc/design_notes.md gives the block figures, the design failures
met on the way, the convergence study, the CPU times and the corner crossings.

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
    make records  # long whole-circuit records at tt, ss_cold and ff_hot, outside CI; see doc/design_notes.md, Long records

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
| records/ | the long whole-circuit records at tt, ss_cold and ff_hot, outside CI: 40 uA for 40 us, the step to 12 us and the release to 8 us (`make records`) |
| tests/faults/ | planted faults, each a patch that sign-off applies to a copy |
| doc/ | design notes, the design review, the power stage's layout picture and the datasheet plots (`make plots`) |
