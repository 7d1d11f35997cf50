# ocarectifier datasheet

ocarectifier is a 13.56 MHz regulating active rectifier in IHP SG13G2. It sits between a receiver tank and the
load of a wirelessly powered sensor chip and gives an untrimmed, regulated 2.5 V from 40 uA to 10 mA, with no
regulator after it. The same switches that rectify the carrier also regulate: in every half-cycle the control
decides how long the PFET active diode of the high terminal may conduct, and it times that decision from a clock
recovered from the carrier itself (V. Talla and J. R. Smith, "Design and Analysis of Rectifying and Regulating
Rectifier with PWM and PFM modes", section II).

## How it regulates

The tank terminals rfa and rfb swing between ground and the carrier's peak. A cross-coupled pair of hv NFETs
clamps whichever terminal is low. A clock-recovery comparator on each side raises ca (cb) while its terminal
stands above VOUT. That window, t1 to t2, is the only time in which a PFET can pass charge forward.

At the rise of ca the control logic turns the A PFET on, provided that the PWM comparator's output pwm is high,
and the sawtooth starts its ramp from vbase. The PFET is turned off when the ramp crosses the error voltage vea.
At every window end the sawtooth compares its final value with vtop and trims its charging current by one step,
so that the ramp ends at vtop when the terminal falls below VOUT. vea therefore commands a fraction of the
window, whatever the amplitude, frequency and corner. A clamp in the error amplifier keeps that fraction below
one half, so the PFET is always off before the window closes and never conducts backwards.

The error amplifier is a two-stage Miller OTA around a 25-unit rhigh divider (8/25 of VOUT against the 0.8 V
reference) and a type-II network: proportional gain Kp of about 20 and an integral zero near 30 kHz.

Two regimes follow from the shortest gate pulse that the logic allows:

- **Width control.** Above the smallest packet's rate every half-cycle conducts, and the width follows vea. The
  fitted model puts the smallest packet at about 260 pC at tt and 220 pC at ff_hot, so every half-cycle conducts
  above about 7 and 6 mA. At ss_cold it is about 500 pC, and even 10 mA is served by skipping a few half-cycles.
- **Skipping.** Below the rate of the smallest packet (the charge of the shortest pulse at every half-cycle), vea
  sits at the ramp base. A half-cycle that starts with vea below the skip threshold passes nothing. Each packet
  pulls vea down through the proportional path, and the load raises it again, so the packet rate follows the
  load and the integral path sets the average VOUT. The ripple is a packet on 1 uF, below 1 mV.

The finished control logic adds a start-up hold-off and a light-load flag (see Control logic).

## Block diagram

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

| Block | Cell | Devices | Job |
|---|---|---|---|
| Power stage | power_stage | sg13_hv | NFET clamp pair, PFET active diodes, vmax rail with active selectors, level shifters and drivers |
| Clock recovery | clkrec | sg13_hv input, sg13_lv | continuous-time comparator, terminal against VOUT, one a side |
| Sawtooth | sawtooth | sg13_lv, cap_cmim | ramp released by the window, trimmed at every window end |
| Error amplifier | erramp | sg13_lv, rhigh, cap_cmim | divider, two-stage OTA, type-II network, clamp |
| PWM comparator | pwmcmp | sg13_lv | vea against the ramp |
| Bias | bias | sg13_lv, rppd | currents and the ramp levels from VREF |
| Control logic | ocarect_ctrl | kit standard cells | gating, hold-off, light flag |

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

## Operating conditions

| Condition | Range |
|---|---|
| Carrier | 13.56 MHz sine, 3.0 to 3.4 V peak, behind 2 ohm |
| Receiver tank | 0.7 uH with Q of 30, resonated by 197 pF, lumped outside the pins |
| Load | 40 uA to 10 mA, steps of 40 uA to 10 mA with a 100 ns edge |
| Output capacitor | 1 uF |
| Control supply and reference | 1.08 to 1.32 V, 0.8 V from the bench |
| Temperature | -40 to 125 C |

You must hold rst_n low while VDD or VREF is not yet valid. After rst_n rises, the finished logic keeps both
PFETs off until the sawtooth's trim has first turned down, which at power-up takes about 100 half-cycles.
VOUT is not charged meanwhile, because the start-up device conducts only from VOUT into vmax. A start-up from
VOUT = 0 has not been simulated yet (signoff/pending, startup_hold_off).

## Results

Every figure below comes from the `signoff run` that `.ci/run` made of commit 21c31ce in a clean clone with an
empty HOME, unless its row names another run. signoff runs each row at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-40 C, worst-case resistors and capacitors) and ff_hot (ff, 1.32 V, 125 C, best-case), and with mismatch where
the row asks for samples. The view tells what was simulated:

- **Extracted power stage:** the whole circuit, with the drawn power stage's merged extraction, the other blocks
  as schematics, the control logic's gating as the routed kit cells and its sequential part in Verilator
  (signoff's own table calls these mixed runs "schematic").
- **Schematic:** a block's own bench on its schematic, with estimated wire loads.
- **Model:** the averaged model, fitted at the same corner to its own transistor runs and block benches.

| Row | Limit | Min | tt | Max | View |
|---|---|---|---|---|---|
| Output at 3.3 V and 10 mA | 2.425 to 2.575 V | 2.5048 | 2.5053 | 2.5073 | extracted power stage |
| Output at 40 uA and 10 mA, 3.0 and 3.4 V | 2.425 to 2.575 V | 2.5048 | 2.5052 to 2.5063 | 2.5085 | extracted power stage |
| Output under mismatch, 4 samples a corner, 45 of 48 runs (3 gave no figure, open) | 2.425 to 2.575 V | 2.5095 | | 2.5193 | extracted power stage |
| Undershoot at the lowest point, 40 uA to 10 mA in 100 ns, 3.0 and 3.4 V, 4 of 6 runs (the two at ss_cold hold no lowest point, open) | at most 120 mV | 1.97 | 5.55 and 1.97 | 5.58 | extracted power stage |
| Time to stay within 25 mV after the step, same runs | at most 10 us | 0 | 0 | 0 | extracted power stage |
| Peak output after a release from 10 mA to 40 uA in 100 ns, 3.0 and 3.4 V | at most 2.575 V | 2.5051 | 2.5128 and 2.5074 | 2.5150 | extracted power stage |
| Efficiency at 3.3 V and 10 mA, control supply counted | at least 70 % (80 % stretch) | 80.5 | 81.7 | 81.7 | extracted power stage |
| Output change as the amplitude ramps from 3.0 to 3.4 V in 1 us at 10 mA | at most 40 mV | 0.98 | 2.18 | 2.50 | extracted power stage |
| Largest excursion of the output during that ramp | | 4.59 | 4.80 | 4.88 | extracted power stage |
| Control power, gate drive excluded, tt | at most 500 uW | 264 | 264 to 286 | 286 | extracted power stage |
| Largest voltage across any device terminal pair, 3.4 V, through the step and the release | at most 3.6 V | 3.46 | 3.46 and 3.50 | 3.53 | extracted power stage |
| Rectifier loss at 40 uA, scaled from the burst to the load | at most 1.5 mW | 0.76 | 0.87 and 0.94 | 1.19 | extracted power stage |
| Loop phase margin at 40 uA | at least 45 deg | 55.4 | 64.2 | 64.2 | model |
| Loop phase margin at 10 mA | at least 45 deg | 70.3 | 77.9 | 89.7 | model |
| Model against the open-loop sweep, worst error | at most 5 % | 0.054 | 0.126 | 0.156 | model |
| Model against transistors, step undershoot at the lowest points (missed in this run, where the model started at rest; from the transistors' vea before the step, `signoff sim` at commit 6427148 gave 0.45 to 12.88 %, 1.18 % at tt) | at most 20 % | 82 | 82 | 223 | model |
| Error amplifier phase margin in its network | at least 45 deg | 63.9 | 71.2 | 78.8 | schematic |
| Bias loop phase margin | at least 45 deg | 79.7 | 79.7 | 80.2 | schematic |
| Bias start-up from a 1 us supply ramp | at most 10 us | 0.97 | 1.46 | 2.37 | schematic |
| Power stage current into VOUT, both PFETs off, 3.4 V | -20 to 20 uA | 0.004 | 0.021 | 0.89 | extracted power stage (its own configuration) |
| Logic testbench failures, reset unknowns | 0 and 0 | | 0 and 0 | | RTL and routed gating, Icarus |
| Logic route violations, slack slow and fast with 5 % derate | 0, at least 0 ns | | 0; 0.137 and 0.122 ns | | stock flow, routed |

The control supply draws about 234 uA at tt (281 uW at 1.2 V, 3.3 V amplitude and 10 mA, from `reg`). The
hold-off register and the skip counters run in Verilator in these simulations, so their power is not counted. The
stock flow's power report gives 8.6 uW for the whole logic at its slow corner, with its default switching
activities.

### Output level under mismatch

The untrimmed output level is set by the error amplifier's offset and the divider's ratio, so its spread is
taken where nothing else moves it: at the operating point of the level search, where a bench servo holds VOUT at
the error amplifier's balance. The table gives that balanced level over 30 mismatch samples at each corner
(`signoff sim signoff/ocarectifier.toml level_op --samples 30` at commit 8e4b420, the schematics of the blocks
with the extracted power stage). Without mismatch the balanced level at tt is 2.5054 V, and `reg` regulates at
2.5056 to 2.5065 V there (rows above), so the loop itself adds about 1 mV.

| Corner | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) |
|---|---|---|---|---|---|
| tt | 30 | 2.5068 | 8.4 | 2.4816 | 2.5319 |
| ss_cold | 30 | 2.5064 | 8.4 | 2.4814 | 2.5315 |
| ff_hot | 30 | 2.5087 | 8.6 | 2.4831 | 2.5344 |

## Devices and domains

The power path uses sg13_hv MOS only. The terminals swing to the carrier's peak, 3.4 V, and a turned-off PFET
sees its terminal clamped slightly below ground while its gate sits at vmax, so about 3.5 V appears across it.
sg13_lv devices are made for 1.2 V and cannot be used there. Everything that only needs to decide and time runs on
sg13_lv MOS from the 1.2 V control supply: the sawtooth, the error amplifier, the PWM comparator, the bias, the
logic, and the decision stages of the clock recovery. The clock-recovery comparators sense the terminals through
sg13_hv input devices, so that no lv gate sees more than its supply.

The PFET gates must swing between ground and vmax, the highest of rfa, rfb and VOUT. Each side has a level shifter
from the 1.2 V domain up to vmax, built of hv devices, and a tapered driver on vmax. vmax is held by two active
selectors, each an hv PMOS switch from its terminal that a common-gate comparator closes only while that terminal
stands above vmax, so vmax keeps the last peak and never discharges into a low terminal.

No pair of terminals of any device may see more than 3.6 V. The closest case is the turned-off side: its PFET's
gate and driver sit at vmax while its terminal is clamped just below ground. The stress bench checks every pair
of terminals of every device at 3.4 V, the extracted wiring capacitors of the power stage included, over two
carrier periods at one load, a 100 ns edge to the other load and two periods after it (40 uA to 10 mA, and 10 mA
to 40 uA). The worst pair is 3.46 to 3.53 V over the corners and both edges: 3.496 V (step) and 3.459 V (release)
at tt, 3.526 and 3.525 V at ss_cold, 3.510 and 3.465 V at ff_hot. At ss_cold it is the well resistor of the A
clock-recovery comparator, between its well, which follows the terminal, and ground. At tt and ff_hot it is the
extracted wiring capacitance between a gate command (ga or gb) and its terminal, which it crosses in the layout. The gate commands come
straight from the logic's flops, so the terminal's edge kicks them a little below ground. No MOS terminal pair
comes closer.

## Switch size and switching loss

Each PFET active diode is 2400 um wide (240 fingers of 0.4 um length), and each NFET of the clamp pair 2400 um. A
wider PFET conducts with less loss, but its gate, about 7 pF at this width, must be charged to vmax and
discharged every carrier period by the level shifter and driver. The split below was measured at 3.3 V and
10 mA at tt on the extracted power stage, each class from its own device terminals (`make losses`, run of
commit ef9c1a1, with the hand-written gating that the finished logic has since replaced). The classes add up to
the loss at the pins within 0.02 %.

| Loss at 3.3 V, 10 mA, tt | mW | Share (%) |
|---|---|---|
| A PFET active diode | 1.822 | 28.7 |
| B PFET active diode | 1.754 | 27.6 |
| Level shifters and gate drivers, from vmax | 0.918 | 14.5 |
| NFET clamp pair | 0.887 | 14.0 |
| vmax selectors | 0.445 | 7.0 |
| Control blocks | 0.493 | 7.8 |
| Other (vmax decoupling, input buffers, start-up device) | 0.027 | 0.4 |
| All | 6.347 | 100 |

The PFETs' conduction is the largest loss, and the gate drive is a quarter of it. The averaged model, fitted at
tt, scales the split with the PFET width (the model and split of the runs before the finished logic; the width
plot has not been made again since): the PFET's share of the source resistance as 1/W, the drive as W and the
NFET loss with the current squared, at the same output. At the drawn 2400 um this gives back the measured 82.2 %. The model's best
width is about 3900 um at 82.7 %, half a point more, for 60 % more gate charge and PFET area. Below about 1500 um
the conduction loss rises quickly. The model does not count the larger level shifters and selectors that a wider
gate would need, so the drawn width stays on the safe side of the optimum.

![Efficiency against PFET width, model](efficiency_width.png)

## Control logic

The gating is kit standard cells, synthesised and routed from SystemVerilog (rtl/) by the PDK's stock OpenROAD
flow. ga is set at the rise of ca only while pwm is high and the hold-off is over, and it is cleared when pwm or ca
falls, but never before win_late, an RC delay cell outside the logic, has risen 1.5 to 3 ns after the window
opened. No pulse shorter than that reaches a level shifter. gb is the mirror image, and the two are interlocked.

| Output | Meaning |
|---|---|
| ga, gb | gate commands to the level shifters |
| saw_rst | NOT(ca OR cb), or 1 while rst_n is low |
| light | high while at least one of the last 16 half-cycles was skipped |

After rst_n rises the PFETs stay off until the first down pulse of the sawtooth's trim, which is the first proof
that the ramp reaches vtop inside the window. light is the load-current sense on which a later light-load mode
can act.

The testbench (logic/tb_ocarect_ctrl.sv) drives the logic with a behavioural model of the analog side: windows of
12 to 18 ns at 13.56 MHz, pwm falling anywhere in the window (also 0.1 ns after its start, or never), win_late
delayed 1.5 to 3 ns, a trim that acquires after 100 windows, and a reset in the middle of a pulse. The stock flow
routes the logic (logic/flow.sh), and the gating part of the routed netlist is what spice/ocarect_gate.spice holds.

In the whole-circuit simulations the gating runs as the routed netlist's kit cells on transistors, and the
hold-off register and the skip history run as the same SystemVerilog, compiled by Verilator, inside ngspice's
d_cosim. Its bridges are timed as the kit's input buffer, flop and output buffer at tt.

## Layout

The power stage is drawn by layout/power_stage.py from the PDK's PCells, 288.4 um by 467.4 um (0.135 mm2). The A
and B devices of the NFET pair and of the PFET active diodes alternate in units of two fingers. The PFETs sit in
one n-well on vmax inside an n-tap ring, the NFETs in a p-tap ring, and every port is labelled on metal. It is
DRC clean and matches its schematic in LVS, and its extraction is what the whole-circuit figures simulate.

![Power stage layout](power_stage_layout.png)

## Curves

The curves below are from whole-circuit runs at tt on the extracted power stage, outside CI (`make curves`,
`make step`, `make model-runs`, then `make plots`). doc/design_notes.md, Datasheet curves, gives the tables behind
them and the runs that made them.

![Efficiency against output current](curve_efficiency.png)

The efficiency is that of the settled window, against the current that leaves the vout pin. At 40 uA and 0.3 mA
the window holds no packet, and only a bound from the measured loss can be given.

![VOUT against load](curve_vout.png)

![Load step on transistors](step_response.png)

After the load step VOUT keeps falling slowly for up to 3.2 us (tt, 3.0 V) while the integral path raises vea, so
the lowest VOUT comes well after the step. At ss_cold and 3.0 V the shortest gate pulse carries just under 10 mA,
so only the integrator moves the loop, and VOUT still sank about 0.01 mV/us 14 us after the step, 2.6 mV down. The
plot is from the run of commit 7a47eab and was not drawn again.

![Load step, model and transistors](step_model.png)

The averaged model regulates at VREF over the divider ratio, 5.6 mV below the transistors' level, so compare the
droops. `model_step` compares the model's lowest point with the transistors' lowest point, and each record must
hold its own lowest point.

![Loop gain, model](loop_gain.png)
