# Design notes

These notes keep the design failures met while the circuit was built, each with its cause and fix, and the CPU
time of every bench. Figures name the run that made them. Block figures come from the schematic netlists, simulated
with `signoff sim signoff/ocarectifier.toml BENCH --corner CORNER`, unless a section says otherwise. Whole-circuit
figures from the CI runs of commits 7e39baf and a3c0fea simulate the extracted power stage (see Power stage
layout), and earlier ones the power stage's schematic with its estimated wire loads.

## Control logic

The first circuits ran a hand-written gating, described here with the failures that shaped it. The finished
logic of the next section has replaced it in the whole circuit, and its netlist is no longer in the project. The
gating was a set-reset latch for each side, built from kit cells. Side A sets only within the first 2 ns of
its window (from the rise of ca to `old`, the window start delayed by an rppd and cap_cmim RC and two inverters),
while pwm is high and side B is off. It clears once `old` is high and either pwm or ca has fallen, or at once
while rst_n is low. Because the ramp only rises inside a window, pwm can only fall there, so setting in the first
2 ns is the same as sampling pwm at the rise of ca.

| Figure (`ctrl_gating`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| shortest pulse, pwm falling 0.3 ns after ca (ns) | 2.32 | 3.41 | 1.79 |
| fall of cb to the fall of gb (ns) | 0.26 | 0.39 | 0.19 |
| rise of ca to the fall of saw_rst (ns) | 0.17 | 0.25 | 0.14 |
| gb during a half-cycle with pwm low (mV) | 0.4 | 0.3 | 0.6 |
| CPU time (s) | 6.2 | 5.7 | 5.8 |

- **First cut too slow to simulate.** Two `sg13g2_dfrbp_1` flip-flops, a five-cell delay chain for each side and
  output buffers came to 196 transistors. The kit's PSP model costs about 13 us of CPU for each device
  evaluation here (a chain of 100 inverters took 1.3 ms an iteration), so the logic alone would have used most of
  the whole-circuit budget of 15 s a microsecond. Fix: one delay from the window start serves both sides, since
  windows never overlap, and a NAND latch replaces each flip-flop. The delay then became an RC, because the
  twenty staggered edges of five delay cells cost the whole-circuit run more timesteps than any other block. The
  logic is now 68 transistors, one rppd and one cap_cmim.
- **Operating point lost at ss_cold.** With the latches, ngspice's operating point failed at -40 C (gmin and
  source stepping, then the transient fallback, "trouble with node rst_n"). Loosening vntol from 1 uV to 10 uV
  in the global options let it converge, and the bench also starts the latches cleared with `.nodeset`.

## Control logic in SystemVerilog

The control logic is also written in synthesisable SystemVerilog (rtl/), for the stock OpenROAD flow of the
PDK. The top module `ocarect_ctrl` holds two parts. `ocarect_gate` does everything that acts on ga, gb and
saw_rst within a half-cycle, and `ocarect_seq` holds the hold-off flag and the skip counts. The only signal
from `ocarect_seq` into `ocarect_gate` is `run`, the flag that the hold-off is over.

Each gate is a flip-flop with an asynchronous clear. ga is set at the rise of ca when pwm is high, `run` is high
and gb is low. Its clear is asserted once win_late is high and either pwm or ca is low, and at once while rst_n
is low. win_late comes from the RC delay cell outside the logic, which delays NOT saw_rst by 1.5 to 3 ns on both
edges, because synthesis cannot make that delay. A pwm that falls 0.1 ns after the rise of ca therefore still
gives a pulse as long as the delay. gb is the mirror image on cb, and each gate's set term holds the other gate
as an interlock.

| Port | Direction | Description |
|---|---|---|
| ca, cb | input | recovered clocks, high while terminal A (B) is above vout |
| pwm | input | PWM comparator output, high while vea is above the ramp |
| rst_n | input | asynchronous reset, active low |
| win_late | input | NOT saw_rst delayed 1.5 to 3 ns by the external RC cell |
| trim_dn | input | down pulse of the sawtooth trim, 3.5 to 6 ns wide, 1 to 3 ns after a window closes |
| ga, gb | output | gate commands to the level shifters |
| saw_rst | output | NOT(ca OR cb), or 1 while rst_n is low |
| light | output | high while at least one of the last 16 half-cycles was skipped |

| Register | Clock | Reset value | Contents |
|---|---|---|---|
| ga, gb | ca, cb | 0 | gate commands |
| run | trim_dn | 0 | hold-off over |
| count_a[3:0], count_b[3:0] | ca, cb | 0 | windows of each side that conducted since its last skip, held at 8 |

### Hold-off

After rst_n rises, ga and gb stay low until the first trim_dn pulse. At power-up the trim needs about 100
half-cycles before the ramp reaches vtop, and only a ramp that reaches vtop guarantees that the error amplifier's
clamp turns the PFET off before the window closes. The first down pulse is the first evidence of that, so it ends
the hold-off. saw_rst keeps following the windows during the hold-off, so that the trim can acquire.

A half-cycle is counted as skipped when pwm is low at the window start or the hold-off is on. Each side counts
the windows that conducted since its own last skip, clocked by its own window to avoid a generated clock, and
holds the count at 8. A skipped window clears that side's count. light is high unless both counts are 8, which is
exactly the case in which all of the last 16 half-cycles conducted. The counts take four flops a side, where a
history of the last eight windows took eight, so each window clock drives five flops instead of nine.
Reset clears both counts, so light is 1 after reset.

Note that the interlock is the only thing that keeps a gate off when the other window opens less than the
win_late delay after its own. Later in a window the shared win_late already holds the other side's clear.

### Timing constraints

logic/ocarect_ctrl.sdc gives ca and cb as clocks of 73.746 ns, cb half a period after ca, and trim_dn as a clock
of 36.873 ns with a source latency of 13 to 21 ns from the window start. A virtual clock `window` ticks at every
window start. pwm falls 0.1 to 18 ns after it and rises 13 to 25 ns after it, once the sawtooth has reset.
win_late rises 1.5 to 3 ns and falls 13.5 to 21 ns after it. ga, gb and saw_rst must follow an edge of ca or cb
within 1.5 ns. A 5 % derate applies early and late.

The exceptions are these:

- The release of rst_n is asynchronous and is not timed. Every flop that it clears keeps its reset value after the
  release, because the gates and the counts need `run`, and trim_dn, which sets `run`, cannot rise until a
  window has closed after the release.
- The paths from ca, cb and pwm into the clears are not timed. Only win_late falling (or rst_n) releases a clear:
  pwm rises only outside windows, where the low ca holds the clear, and win_late is already low when ca rises.
  The release by win_late is timed as recovery and removal against the next window.
- light is a status level and has no clock.
- The turn-off through a clear (pwm or win_late to ga) is not bounded in the timer, which leaves out the arcs
  from a clear to Q by default. The transistor-level decks measure it.

### Verification

`make logic-sim` runs the self-checking testbench (logic/tb_ocarect_ctrl.sv) and the reset test
(logic/tb_ocarect_reset.sv) in Icarus, first on the RTL and then with `ocarect_gate` replaced by the kit-cell
netlist of spice/ocarect_gate.spice on the PDK's Verilog cell models. The testbench models the analog side: windows
of 12 to 18 ns at 13.56 MHz, pwm falling at a random fraction of the window, 0.1 ns after its start, never, or
already low, win_late as a transport delay of 2, 1.5 and 3 ns, a trim that first pulses after 100 windows, a reset in
the middle of a pulse, a reset released inside a window, and windows that overlap by all but 1 ns. It checks
every gate edge against a reference model, the interlock, the pulse length, saw_rst, the hold-off, and light against
the last 16 half-cycles that the gates show, and ends with `failures = N`. The reset test starts with every flop
unknown and prints `unknown_after_reset = N`, the output bits that are unknown at any nanosecond after reset is
asserted.

`make logic-flow` runs the stock flow (logic/config.mk) to a routed design in build/orfs and prints the
detailed-route violations and the worst setup or hold slack at the slow and at the fast Liberty corner, each timed
alone on the routed design with its extracted parasitics. The script stops with an error if a step fails or a
figure cannot be read.

| Figure | Result |
|---|---|
| testbench failures, RTL and kit-cell gating | 0 and 0, in 9894 checks each |
| unknown output bits after reset | 0 |
| route violations | 0 |
| worst slack, slow corner (1.08 V, 125 C) | 0.137 ns (hold), setup 0.881 ns |
| worst slack, fast corner (1.32 V, -40 C) | 0.122 ns (hold), setup 1.246 ns |
| cells after routing, fill aside | 48, of which 11 flops |
| time of `make logic-sim` | 0.3 s |
| time of `make logic-flow` | 41 s of wall time, 37 s user and 11 s system CPU on 2 threads |

The figures come from `make logic-sim` and `make logic-flow`, run on commit bf71121 on 2026-12-21, and
`signoff sim signoff/ocarectifier.toml logic_sim` and `logic_flow` gave the same counts and slacks on the
schematic netlist. The planted fault tests/faults/gate_clear_without_delay.patch removes win_late from both
clears, and the testbench then reports 884 failures.

### Cosimulation

benches/ctrl_cosim.sp simulates the gating netlist on transistors together with the window delay cell
(spice/ocarect_delay.spice, the rppd and cap_cmim RC of the hand-written gating with its squaring inverters) and
runs `ocarect_seq` in Icarus through ngspice's d_cosim (simulation "ivlng"). The wrapper
logic/ocarect_seq_cosim.sv gives it one input vector {ca, cb, pwm, rst_n, trim_dn} and one output vector
{run, light}, so that the order of the module's ports cannot matter. Note that the first node of a d_cosim vector
is the top bit of the Verilog vector. You must compile the wrapper with
`make logic-cosim` before the deck runs. The deck names it as $ROOT/build/logic/ocarect_seq_cosim.vvp, and
signoff copies it into each run folder.

The bridges take their delays from kit cells that `make cell-delays` measures in ngspice at tt (1.2 V, 27 C),
with 100 ps input edges:

| Bridge setting | Cell and load | Rise | Fall |
|---|---|---|---|
| adc_bridge delay | sg13g2_buf_1 input to output, 20 fF | 119 ps | 114 ps |
| d_cosim delay | sg13g2_dfrbpq_1 clock to Q, 10 fF | 192 ps | 184 ps (188 ps used) |
| dac_bridge ramp | sg13g2_buf_1 output, 10 to 90 %, 20 fF | 131 ps | 98 ps |

The deck is not in the sign-off configuration, because no row reads it yet and it costs about 240 s of CPU a
corner. It was run with a temporary [[bench]] entry. It runs 3 us of carrier with windows of 15 ns, a reset released inside the first B window, a repeating
pwm pattern with falls from 0.3 to 12 ns into the window, one skipped half-cycle in eight except between 1.6 and
2.6 us, and trim pulses from the 27th window on. `signoff sim signoff/ocarectifier.toml ctrl_cosim --corner tt`
gives:

| Figure | tt |
|---|---|
| ga and gb during the hold-off (uV) | 312 and 304 |
| rise of trim_dn to the rise of run (ns) | 0.42 |
| rise of ca to the rise of ga (ns) | 0.25 |
| pulse with pwm falling 0.3 ns into the window, shortest of A and B (ns) | 2.41 |
| pulse with pwm falling 3 ns into the window (ns) | 3.08 |
| fall of ca to the fall of ga (ns) | 0.41 |
| rise of ca to the fall of saw_rst (ns) | 0.17 |
| gb in a skipped half-cycle (uV) | 319 |
| light at 1.55, 2.55 and 2.95 us (V) | 1.2, 0, 1.2 |
| CPU time (s) | 66 |

These figures are from the 12-cell gating netlist of commit bf71121, run on 2026-12-21. The CPU time is about
22 s a microsecond of carrier for the logic alone. While off, ga and gb now come straight from the flops and
rise to about 0.3 mV, against 3 uV behind the output buffers of the earlier netlist. The routed gating has 12
cells and the delay cell three, where the hand-written gating has 17 in all.

The cost of the logic alone says little about the whole circuit, which already sits at the same 0.1 ns step
ceiling, so it was measured there (next section).

### Finished logic in the whole circuit

The top level (spice/ocarect.spice) runs the finished logic: the routed gating of spice/ocarect_gate.spice on
transistors, the window delay cell, and `ocarect_seq` through d_cosim with the bridges above. The sawtooth gives its
down pulse as the port trim_dn, and the top level has the light output. The open-loop bench of the model
(benches/openloop.inc) carries the same logic.

- **Icarus ran once a process.** The first deck named the Icarus build of `ocarect_seq` (simulation "ivlng"). Every
  whole-circuit bench resets the circuit between its level search and its transient, and Icarus's libvvp then
  printed "This VVP simulation has already run and can not be reused". The d_cosim instance was left with no ports,
  so `run` never rose and no gate was set. Fix: the same SystemVerilog is compiled by Verilator through ngspice's
  vlnggen script (`make logic-cosim`, build/logic/ocarect_seq_cosim.so), whose instances are created afresh at
  every reset. ctrl_cosim.sp uses the same library.
- **The hold-off lasted three windows.** The benches started vctl at 0.44 V, which at ss_cold and 3.0 V is 120 mV
  below its settled value, and with the hold-off ending at the first trim_dn no gate would have been set for about
  25 half-cycles. A first start 15 mV above the settled value of `sawtooth_trim` still saw trim_dn only at 102 to
  140 ns, because in the whole circuit vctl settled 20 to 24 mV higher than on the block bench. The cause was the
  block bench's light load on saw (see Sawtooth). With that corrected, benches/rectifier.inc starts vctl 15 mV
  above the block bench's settled value for the corner and window, and run rises at 28 to 29 ns, at the end of
  the first window (reg at tt, 40 uA, and at ss_cold and ff_hot, 10 mA).
- **ga sits nearer the terminals.** ga and gb now come straight from the gate flops, and the extracted power stage
  couples them to the terminals and the selector gates (11 fF from ga to gsela). The largest pair in `stress` is
  now a wiring capacitance from ga to rfa, 3.496 V at tt (3.44 V before), 3.525 V at ss_cold and 3.510 V at
  ff_hot, against 3.6 V.

| Figure (`signoff sim`, one run each, extracted power stage) | Hand-written gating, CI run of 2c1ed31 | Finished logic |
|---|---|---|
| reg at tt, 3.3 V, 10 mA: VOUT (V), efficiency (%), control power (uW) | 2.5065, 82.3, 258 to 284 | 2.5065, 82.4, 281 |
| reg at ss_cold, 3.0 V, and at ff_hot, 3.4 V, 10 mA: VOUT (V) | 2.5053 to 2.5078 over all corners | 2.5053 and 2.5082 |
| reg, 10 mA, CPU time of the transient (s) | 74 to 116 | 83 to 88 (three runs) |
| step at ss_cold, 3.0 and 3.4 V: undershoot (mV), CPU (s) | 3.5 to 7.7 over all corners, 210 to 240 | 3.56 and 3.87, 182 and 176 |
| line at ff_hot: dvout (mV), CPU of the second level (s) | 0.19, 70 to 91 | 0.50, 79 |
| ctrl_gating, shortest pulse at tt, ss_cold, ff_hot (ns) | 2.32, 3.41, 1.79 | 2.41, 3.52, 1.86 |

The gating cone of 12 cells and the delay cell hold 114 transistors against 70 in the hand-written gating, and
the whole circuit's runs cost no more than before. A first cut of the routed gating with 31 cells (188
transistors) took 127 s for the same reg run at tt.

## Averaged model

python/ocarect/model.py is the averaged model of the rectifier and its loop. Each half-cycle the conducting PFET
joins a source V0 sin(wt) behind Rs to VOUT from t1 to t1 + dt, and passes the charge of the closed-form relation
of Talla and Smith (section II). Conduction starts d_on after the terminal crosses VOUT (clock recovery rise plus
driver turn-on) and lasts the commanded fraction of the ca window plus d_off - d_on (PWM comparator and driver
turn-off). A half-cycle that starts with vea at or below the skip threshold passes nothing, and one that conducts
lasts at least the shortest gate pulse. The error amplifier is a single-pole OTA around the divider and the
type-II network. Two uses follow:

- **Loop gain.** At 10 mA, where every half-cycle conducts, the loop gain is the plant's gain from vea to current
  times the error amplifier's response times the output impedance, with a quarter-period sampling delay. At
  40 uA the loop skips, and the proportional path closes a fast threshold loop. It is taken as a first-order lag
  of half the mean packet interval, and the integral path closes around it as 1/(s Rint Cint). The model checks
  which regime a load is in from the smallest packet.
- **Step.** A half-cycle by half-cycle transient decides each packet from vea at the window's start and
  integrates the error amplifier's states in between.

`model_loop` and `model_step` (python/ocarect/model_bench.py) are command benches. At each corner they run the
block benches for the model's parameters (erramp_ac and erramp_tf for the divider ratio, Kp, the integral zero,
the GBW and the DC gain; clkrec_delay, pwmcmp_delay, driver and ctrl_gating for the delays and the shortest pulse;
sawtooth_trim for the ramp ends; skip_threshold for the skip threshold), then fit the plant to open-loop transistor
runs of the whole circuit with vea held (benches/openloop.sp, 10 nF on VOUT, 125 ohm load).

- At each of three vea levels, which the model with a guessed Rs puts at 2.5, 2.6 and 2.7 V, one run holds vout
  40 mV below that level for 0.6 us and then 40 mV above it for 0.3 us. With vout held, the rectifier's own
  current is the load's less the servo's. The ramp trim starts 15 mV above the vctl that the sawtooth's own bench
  settles to for the 2.5 V window, so that the first window ends the logic's hold-off, and walks down from there. Each point is read over its last two carrier periods, and it counts only if the
  mean vctl of its last period lies within 8 mV of that of the period two before. A settled trim still takes a
  single step now and then, which moves one period's mean by up to 6 mV.
  The six points give Rs and the conduction tail, the conduction that outlasts the measured turn-off while the
  PFET's gate rises through its threshold. A straight line through each pair gives the vout at which the
  rectifier's current meets the load's (the balance) and the settled vctl there.
- `model_loop` then runs each level on its own, with vea held, vout held at the pair's balance and vctl started at
  the pair's vctl. The servo lets go of vout about 0.1 us in, midway between two packets, where the free ripple
  (about 65 mV on 10 nF) crosses its mean, and the level runs free to 1.2 us. A point counts only if the mean of
  its last four carrier periods lies within 0.2 % of VOUT (a twenty-fifth of the 5 % that the model must hold) of
  the mean of the four before. The trim's dither moves 10 nF by about 2 mV from period to period, so a
  straight-line trend over a few periods cannot serve. The plant is fitted again to these settled points, and
  sweep_err_pct is the worst error of the model against them.
- The three held pairs and then the three levels run as parallel ngspice processes, at most three at a time and
  one thread each.
- `model_step` fits Rs, the tail and the shortest conduction to three points held at 2.5 V for 0.4 us, each in a
  run of its own and checked for a settled trim as above: vea 5 and 20 mV above the skip threshold, where the
  packets are shortest, and the vea that the guessed model gives for 20 mA, so that the fit reaches down to the
  short conduction of the step. The shortest conduction is fitted because a gate pulse of 2 to 3 ns never reaches
  its full swing, so the smallest packet carries less than the full Rs passes in the gating's shortest pulse. It
  runs the transistor `step` bench at 3.3 V and the model from the same start: VOUT at its level and vea at vbase
  as the bench's operating point finds it, 5 to 6 mV below vbase in operation, because each sawtooth reset lifts
  the passive tap. The model runs over the transistor record's span, each record must hold its own lowest point
  (see Load edges), and undershoot_err_pct compares the two undershoots at their lowest points.

| Failure met while fitting | Cause | Fix |
|---|---|---|
| points near the shortest pulse drifted 1.5 mV a period after 1.4 us | with a short conduction the rectifier is nearly a current source, so VOUT approaches with up to RL times 10 nF (2 us at 200 ohm) | 125 ohm, so every point conducts 5 ns or more |
| after the servo let go, VOUT moved 10 to 30 mV and took about 1 us to settle | the level that the fitted model expected was 10 to 30 mV from the balance | start each level at the balance of its own held pair |
| ss_cold and ff_hot points still moving 6 to 13 mV a period | the trim started at 0.44 V, 100 mV from its settled value at ff_hot, and took 30 half-cycles | start vctl where the sawtooth's own bench settled it for the window |
| points started 30 to 80 mV from their level | the guessed Rs (5 ohm) and no tail | fit Rs and the tail first to two held points, and hold vout at the expected level at the start of each |
| the model's undershoot 24 % below the transistors' at tt | the model fired at vbase and started vea at its threshold, while the PWM comparator needs 12 mV (tt) to 23 mV (ff_hot) above vbase at the window start, and the bench starts vea 5.7 mV below the lifted vbase | skip_threshold measures the threshold, and the model starts vea where the bench does |
| settled points failed a 2 mV straight-line drift test over 0.4 us | the trim's dither on 10 nF | compare the means of the last two blocks of four periods |
| `model_step` 21 % off at tt with a held pair at one vea (2.51 and 2.59 V, 24 mA) | two points at one vea fix the output conductance, not the tail, and the fit drifted to Rs 6.0 ohm and a 1.9 ns tail, so the smallest packet came out 20 % large | hold 2.5 V at two vea levels |
| `model_loop` stopped at ff_hot in the CI run of commit 2c1ed31: point 2 moved -7.6 mV between its last two four-period means, against 5.3 mV | each held point was read after 0.3 us while the trim was still walking up from the sawtooth bench's 0.341 V at 11 mV a period, so the held currents read 1 to 1.5 mA high and every balance lay 15 to 35 mV above the level that the free run reached | hold each pair in one run, 0.6 us low and then 0.3 us high, fail a point whose trim still walks, and start each level at its pair's vctl in a run of its own |
| with settled held points, point 1 at ff_hot moved +6.0 mV against 5.2 mV | the servo let go at 0.1 us, 26 ns into the half-cycle, where the free ripple stands 16 mV above its mean, so the mean fell 16 mV at the release and came back with about 0.3 us | let go midway between two packets |
| with both changes, point 1 at tt moved +4.1 mV against 5.2 mV after 0.8 us free | its balance, 30 mV above the pair, lay 12 mV below the free level, and at tt a level closes in with about 0.4 us | run each level free for 1.1 us |
| `model_step` 22.75 % off at tt once the finished logic ran and the trim started at its settled value (ss_cold 3.63 %, ff_hot 2.94 %); the transistor VOUT still fell 1 mV a microsecond 1.4 us after the step, while the model's had turned | the model took every packet up to 20 mV above the skip threshold as the shortest pulse at the full Rs (10.6 mA at tt), but on transistors the current rises from 8.3 mA at 5 mV above the threshold to 10.6 mA at 20 mV, so vea must climb further before the rectifier carries 10 mA | a first try, the low point 5 mV above the threshold, gave 10.98 % at tt but 28.04 % at ff_hot; the fit now takes the shortest conduction from a third point, with points 5 and 20 mV above the threshold |
| `model_step` stopped at ss_cold in the CI run of commit b6c3296 | its low point asked for the vea of 12 mA, and at ss_cold the smallest packet already carries about 13 mA | take the low point 20 mV above the skip threshold |
| `model_step` 82 % (tt), 223 % (ss_cold) and 129 % (ff_hot) off in the `.ci/run` of commit 21c31ce, the transistors 2.43, 1.16 and 2.58 mV down, the model 4.42, 3.73 and 5.90 mV | the transistor step now starts at 40 uA with a burst that leaves vea just below the skip threshold when the load steps, while the model still started at rest with vea at the ramp base, 12 to 23 mV lower, so it had further to climb | the model starts from the transistors' mean vea over the carrier period before the load edge: 1.18 % (tt), 0.45 % (ss_cold) and 12.88 % (ff_hot), `signoff sim signoff/ocarectifier.toml model_step` at commit 6427148; at ff_hot the model falls 2.91 mV against 2.58 mV |

Each figure below comes from the model fitted at its own corner to transistor runs of the schematic blocks with
the extracted power stage (`make layout pex`) and the finished logic, made by
`signoff sim signoff/ocarectifier.toml model_loop --corner CORNER` (and `model_step`) from the work tree of
commit 7a47eab with the three-point fit of `model_step` added. The CPU time is ngspice's, summed over the run's
processes, and the wall time is that of the whole `signoff sim`, on a machine shared with other jobs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sweep_err_pct (%) | 0.126 | 0.156 | 0.054 |
| pm_40u_deg | 64.19 | 63.52 | 55.38 |
| pm_10m_deg | 77.92 | 89.74 (10 mA skips) | 70.29 |
| largest move of a point between its last two four-period means (mV) | +0.36 | +0.94 | +1.05 |
| `model_loop` CPU and wall time (s) | 908, 405 | 881, 394 | 884, 397 |
| undershoot_err_pct (%) | 1.00 | 3.63 | 5.69 |
| transistor and model undershoot (mV) | 4.36, 4.40 | 3.87, 3.73 | 5.58, 5.90 |
| `model_step` CPU and wall time (s) | 459, 355 | 420, 321 | 448, 343 |

With the lowest points compared, `model_step` at tt gave undershoot_err_pct 0.49 %: transistors 4.40 mV down
1.64 us after the step, the model 4.42 mV down 1.60 us after it, both records 4.5 us (912 s of ngspice CPU, 644 s of
it the transistor step). This run was the command of commit 4d492bf with the corner's header and netlist taken from
a `signoff sim` run of `step` at tt, started by hand with its held points one at a time. ss_cold and ff_hot have not
been run with the lowest points.

With the integrator capacitor a tenth (tests/faults/integrator_cap_tenth.patch), `model_loop` at commit 050121a,
before the finished logic, in a patched copy rebuilt with `make layout pex logic-cosim`, gave pm_40u_deg 20.88
and pm_10m_deg 26.69 at ff_hot (sweep_err_pct 0.025 %), so `loop_pm_40u` catches the fault there.

## Power stage

- **Selector gate coupled to the terminal.** The selector gate first came from a replica diode with 3.7 uA and
  no capacitor. The selectors' gate capacitance pulled it up 0.3 V, so vmax lagged rfa by 0.77 V after turn-off
  and the A PFET kept 27 mA flowing after its gate rose. Fix: 37 pF from sel to vout.
- **vmax below vout at ff_hot.** With sel at vout less a diode drop, vmax floored 0.27 V below vout, and the off
  B PFET ran 0.3 to 0.49 mA in reverse from vout while rfb was low. Fix: a fixed rhigh divider puts sel at 5/6 of
  vout (0.42 V below it), so the dead band is Vt less 0.42 V at every corner.
- **No two-way path from vout to vmax.** A vout-to-vmax switch gated by the terminals would dump
  C_vmax (peak - vout) into vout every half-cycle, 1.6 to 2.4 mA, which breaks regulation at 40 uA. Only a one-way
  start-up diode joins them (analysis, not simulated).
- **vmax lags by more than the plan's 0.2 V.** After each turn-off the terminal jumps about 0.25 V in 1 ns while
  the driver draws about 18 pC from vmax, so vmax lags the terminal by 0.41 to 0.46 V for about 1 ns (`driver`,
  all corners). The PFET's remaining forward tail is 0.3 mA at tt. In a skipped half-cycle at ff_hot the off
  PFET passes a 0.27 mA peak (0.33 mA at 3.4 V) as its terminal passes 2.9 V, about 19 uA averaged, close to the
  40 uA load. The active selectors below removed that off-PFET current but not the lag after turn-off.
- **Fixed-gate selectors discharged vmax into the low terminal.** Each selector was an hv PMOS from its terminal
  to vmax with its gate at sel, 5/6 of vout. While its own terminal was clamped low, vmax became its source at
  |Vgs| near 1 V, so it discharged vmax into that terminal while the other selector recharged vmax from the high
  one. Gating each selector from the opposite terminal does not cure this, because both terminals sit near ground
  at every crossing. That version pulled vmax down to 1.5 V and drew 44 mA out of vout through the start-up diode
  (`stage_off`, tt). Fix: each selector is now an active diode. A common-gate comparator (xmcpa against the
  reference diode xmref on vmax) and three inverters on vmax hold the 240u switch's gate at vmax until its own
  terminal stands 34 to 50 mV above vmax, so vmax holds the last peak and no selector conducts into a terminal
  below it. sel, its divider and its 37 pF are gone, and the 37 pF moved into the vmax decoupling (96 pF). The
  one-way start-up diode from vout stays. Most of the remaining loss is the selector gates and their inverters,
  which switch once a half-cycle, and 6 to 15 uA of comparator reference from vmax. Schematic figures of
  `stage_off` at 3.4 V with both PFETs off, over the last three carrier periods of 400 ns:

  | Figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | net current into vout, fixed-gate selectors (uA) | -4.05 | -2.85 | +22.4 |
  | net current into vout, active selectors (uA) | +0.001 | +0.001 | +0.38 |
  | stage loss, fixed-gate selectors (mW) | 14.2 | 9.9 | 19.9 |
  | stage loss, active selectors (mW) | 0.36 | 0.33 | 0.41 |
  | largest lag of vmax, active selectors (V) | 0.12 | 0.13 | 0.11 |

  At 3.0 V and tt the loss is 0.26 mW and the lag 0.12 V. Started from vmax and vout at 0 V, vmax is within 0.15 V
  of the peak from the third carrier period on at ss_cold. On `driver` (3.3 V) d_on and d_off moved by at most
  0.07 ns (0.82 and 1.19 ns at tt), and the off PFET's peak in the skipped half-cycle at ff_hot fell from 0.29 mA
  to 0.013 mA, because vmax no longer sags to sel plus a threshold between the peaks. The lag after each
  turn-off is no better. It peaks at 0.31 to 0.47 V and stays above 0.2 V for 1.5 to 3.7 ns, against 0.40 to
  0.48 V for 1.5 to 2.6 ns before (periods 3 to 5, all corners). The driver takes its 20 pC from vmax in 0.5 ns, while the comparator needs
  about 1 ns to turn its switch on and the switch's 21 ohm recharges 96 pF with a 2 ns time constant. A 960u
  switch brought some turn-offs under 0.2 V but not all, and more than doubled the `stage_off` loss. The worst
  terminal pair on the selectors is 3.39 V (xsb gate to rfb, `driver` at 3.4 V, ss_cold). In `reg` at tt,
  3.4 V and 40 uA the whole circuit held 2.5052 V and took 1.5 mW from the carrier and VDD in all (6.6 %), where
  the fixed-gate selectors alone had burned 9 to 18 mW. The `reg` run at tt, 3.3 V and 10 mA stopped with
  timestep too small at 469 ns, so the efficiency row has no new figure.

- **vmax now holds the overshoot, and stress misses at 10 mA.** With the active selectors vmax keeps the
  terminal's peak, including the jump of about 0.25 V after each PFET turn-off, which the fixed-gate selectors
  used to leak away. At 3.4 V and 10 mA the largest pair is then 3.69 V at ff_hot, 3.75 V at tt and 3.79 V at
  ss_cold, across the A level shifter's latch PMOS (xla3) from a_shift to vmax, against 3.6 V (`stress`, CI run of
  commit 854ac2e). At 40 uA it is 3.40 to 3.53 V. Bounding vmax, or taking the shifter's low rail above ground, is
  the next step. Open in `signoff/pending`.

## Bias

VREF is forced across an rppd string by a five-transistor amplifier whose tail comes from a supply resistor, so
the loop cannot rest at zero current. The string taps give vbase at 1/8 and vtop at 5/8 of VREF.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `bias_ac` phase margin (deg) | 79.7 | 80.2 | 80.2 |
| `bias_start` start-up from a 1 us VDD ramp (us) | 1.46 | 2.37 | 0.97 |
| ib0 (uA) | 10.24 | 9.46 | 11.12 |
| own current (uA) | 15.1 | 12.9 | 18.4 |

- **Input pair in triode at ss_cold.** The wide input pair left its tail at 0.43 V while pg had to fall to
  0.46 V, so the loop gain was 1.8 dB. Fix: a narrow, long pair (1 um by 4 um) and wider mirror units, now 41 to
  51 dB of loop gain.
- **vbase is a passive tap.** The 1/8 tap of the 12.5 uA string is about 7 kohm, and the 30 fC that each sawtooth
  reset dumps at 27 MHz lifts it by 4.6 to 5.7 mV, against about 5 mV in the plan. A shunt buffer tried there had
  4 to 13 degrees of margin into the 3.75 pF reservoir and was removed. The trim puts the ramp's end at vtop
  whatever the base, so the offset only shifts the commanded fraction.

## Sawtooth

The ramp current comes from a degenerated pair that compares vctl with vtop, steered into a 35 fF cap_cmim while
rst is low. A reset switch in series with a delayed copy of rst holds saw at its end value for 1.6 to 5 ns after
rst rises, while a clocked latch compares it with vtop. An RC one-shot then lets a small charge pump move vctl
(2.4 pF) one step up or down.

| Figure (`sawtooth_trim`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp end less vtop, 13.8 ns window (mV) | +2.2 | +2.2 | -5.4 |
| half-cycles to settle from vctl = 0.50 V, 13.8 ns | 2 | 10 | 19 |
| ramp end less vtop, 17.4 ns window (mV) | +1.8 | 0.0 | +1.4 |
| half-cycles to settle, 17.4 ns | 9 | 0 | 28 |
| settled vctl, 13.8 ns / 17.4 ns (V) | 0.481 / 0.437 | 0.558 / 0.509 | 0.400 / 0.361 |
| VDD current (uA) | 14.7 | 10.0 | 23.9 |

These figures are from `signoff sim signoff/ocarectifier.toml sawtooth_trim --corner CORNER` on the schematic,
with saw loaded by the PWM comparator and the top-level route (see the last failure below).

- **Latch undecided at reset.** The reset closed 0.45 ns after rst rose and took the latch's input away. Fix:
  saw is held 1.6 to 5 ns by the series reset switch and the delayed rst.
- **Kickback offset.** The latch's clock edge pushed saw down 20 mV and vtop only 6 mV, so the ramp ended 20 mV
  high. Fix: smaller input devices and 24 fF on vtop to match the saw node, now within 3 mV.
- **Trim dither of 40 mV.** The pump step was too large. A smaller pump current into 2.4 pF gives about 12 mV.
- **A long reset drove vctl to a rail.** The pump now runs only in an RC one-shot after each rise of rst, so a
  reset held for 1 us moves vctl one step.
- **Settled vctl spread from 0.16 to 0.53 V.** Comparing vctl with vtop in a degenerated pair narrows it to 0.34
  to 0.62 V over all windows and corners.
- **Settling at the ends of the window range.** From vctl = 0.50 V the trim takes 32 to 36 half-cycles at ff_hot
  with 17.4 and 20 ns windows and at ss_cold with 10 ns, against the plan's 30. A bang-bang trim moves vctl 4 to
  6 mV a half-cycle, so it cannot cross the whole range faster. Two changes were tried on `sawtooth_trim` and not
  kept (schematic, 2026-12-21). A 0.8:1 ramp mirror (xmrc 1.6 um) met 30 at tt, ss_cold and ff_hot but left the
  10 ns window at ss_cold unsettled after 50 half-cycles and ss_bcs at 32 (see Corner crossings). An rppd resistor
  in the pump's one-shot in place of rhigh, to keep the pump step from shrinking at 125 C, left ff_hot at 32 and
  made tt take 42 and 50 half-cycles with a 15.9 mV ramp error at 17.4 ns. A third change, a coarse pump branch
  (about 15 mV of vctl a step) that runs until the decisions first reverse, set by two flags of 100 fF each, with
  the fine step halved, met the rows on the block bench: 2 to 11 half-cycles and a ramp end within 5.6 mV at tt,
  ss_cold and ff_hot, and 3 to 9 half-cycles at the five crossings (`sawtooth_trim` with a 0.2 ns step ceiling,
  commit 6ed64b2). In the whole circuit it was not kept. In the `.ci/run` of commit 1865de2, stopped by hand
  once these had shown (about two thirds of its runs had finished), `reg` at ff_hot, 3.4 V, 10 mA, mismatch sample 1 stopped with "timestep too small" at
  420.3 ns, `step` at tt and 3.4 V stopped at 912.9 ns, and `reg` at ff_hot, 40 uA, sample 1 (both amplitudes) rose
  2.1 to 3.1 mV in its window and failed as unsettled. The cause was not found in the time left, and the circuit
  went back to the single-step pump, whose CI runs had no stop. These figures were taken with the bench's light
  load on saw (next item). With the corrected load the single-step pump meets 30 half-cycles at the three CI
  corners, 28 at ff_hot with the 17.4 ns window, and the crossings have not been run again.
- **The bench's load on saw was 10 fF light.** The bench loaded saw with 20 fF for the PWM comparator's gate, but
  the top level also puts its 10 fF route there. In the whole circuit vctl therefore settled 20 to 24 mV above the
  bench's value (reg at tt, ss_cold and ff_hot), and the benches that started vctl from the bench's value saw the
  trim walk up for several half-cycles. The bench now loads saw with the PWM comparator itself, its vea held at
  0.18 V through 2 kohm, and the 10 fF route. The settled vctl moved up by 17 to 27 mV, and trim_settle at ff_hot
  came down from 32 to 28 half-cycles, because the settled value now lies nearer the 0.5 V start.
- **Start-up hazard.** At power-up vctl is 0 V and the ramp current is near zero, so saw never crosses vea and the
  PFET would stay on until the window closes. Acquiring from 0 V takes about 100 half-cycles, so the finished logic
  holds both PFETs off until the trim's first down pulse (see Control logic in SystemVerilog). The whole-circuit
  benches start vctl 15 mV above its settled value, so the first window ends the hold-off there. No run starts
  from vctl = 0 and VOUT = 0 yet (signoff/pending, startup_hold_off).

## Error amplifier

An rhigh divider of 25 equal units gives vfb = 8/25 of VOUT at 10 uA (54 kohm Thevenin). The type-II network is
R2 = 1.09 Mohm (Kp = 20) and C2 = 4.9 pF (integral zero near 30 kHz). The OTA is two-stage with an NMOS input,
an 84 fF Miller capacitor, and an NMOS follower to vea through the clamp device. The clamp level comes from ib
through an rppd resistor, which in the chip is VREF times an rppd ratio.

| Figure (`erramp_ac`, vea at 0.20 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase margin of the OTA in its network (deg) | 71.2 | 63.9 | 78.8 |
| OTA unity-gain frequency (MHz) | 56.2 | 67.9 | 42.6 |
| OTA DC gain (dB) | 63.3 | 62.8 | 60.2 |
| clamp level (V) | 0.288 | 0.285 | 0.292 |

A 30-sample mismatch run at tt gave a VOUT spread of 9.2 mV sigma (27.5 mV at 3 sigma) from the offset and the
divider together.

- **Gain of 45 to 52 dB.** lv NMOS here has gm/gds of about 30 at 0.2 V, so a current sink at vea limited the
  second stage. Fix: the high-impedance node moved to n2 with an NMOS follower to vea, and every NMOS mirror got
  0.1 V of rppd degeneration, now 60 to 63 dB.
- **Margin of -79 degrees at vea = 0.10 V, ss_cold.** The degenerated follower sink had no Vds at that level. Fix:
  the sink has its own undegenerated reference.
- **Margin of 54 to 68 degrees.** The distributed capacitance of a 2.2 Mohm R2 put a pole at the crossover. Fix:
  the divider runs at 10 uA, so R2 is 1.09 Mohm, now 64 to 79 degrees.
- **GBW of 23 MHz at ff_hot.** A large output device and PMOS mirror loaded the first stage. Smaller devices and
  an 84 fF Miller capacitor give 43 to 68 MHz.
- **Clamp at 0.31 to 0.335 V.** The clamp device and its replica ran at different current densities. Matched now,
  0.285 to 0.292 V.
- **Gain short of 60 dB away from vea = 0.2 V.** At vea = 0.10 V on ff_hot the gain is 53.6 dB, and near the
  clamp (0.25 V) 52.6 to 58.2 dB with the GBW down to 22 MHz on ff_hot, because the clamp device starts to
  saturate. GBW/(1 + Kp) is then 3.5 times a 300 kHz crossover instead of 4.
- **The bench cannot break the loop with an inductor,** because the break point is inside the cell. `erramp_ac`
  takes the return ratio vfb / (vref - vfb) from the closed loop, exact for a differential-input OTA, and holds
  the operating point with a bench servo on vout filtered below 1 uHz. `bias_ac` does the same.

## Clock recovery comparator

Each terminal is sensed by a common-gate hv PMOS whose gate sits about 0.7 V below vout, set by a diode on vout
and held by 1 pF. A mirrored hv PMOS limiter referenced to the terminal caps the input current near 60 uA, so the
input drain stays at the sense level instead of rising to the terminal. A current comparator with follower
clamps on `sense` and three inverters follows. The trip is left at or just below vout with no hysteresis,
because any band would come out of the 20 mV overdrive at t2, and while the PFET conducts the terminal stays
I Rp above vout.

| Figure (`clkrec_delay`, 3.0 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| rise, 0.15 V/ns through vout +/- 20 mV (ns) | 0.77 | 1.37 | 0.57 |
| fall, same ramp (ns) | 0.96 | 1.40 | 0.83 |
| rise and fall on the 3.0 V sine (ns) | 0.58 / 0.67 | 0.82 / 0.91 | 0.45 / 0.58 |
| VDD current (uA) | 16.6 | 11.7 | 37.9 |
| power from the terminal and vout (uW) | 76 | 68 | 83 |
| DC trip less vout (mV) | -2.7 | +0.1 | -4.9 |
| CPU time (s) | 24.7 | 25.6 | 23.2 |

- **Sink under the input device.** The input drain rose to the terminal every half-cycle and was discharged by a
  few uA at t2, so the fall took 3 to 7 ns. Fix: the current limit moved to the top, as a PMOS mirror referenced
  to the terminal.
- **Input bulk on the terminal.** Its gate-to-bulk capacitance coupled the 3.8 V swing into vg (+250 mV). Fix:
  bulk on vout, safe because the limiter holds the source within 0.1 V of vout, and 1 pF from vg to vout.
- **Input device on a max(inp, inn) well.** The well floated to 3.0 V at the rising crossing, and the reverse body
  bias gave 2 to 10 ns rise delays. Only the limiter uses the selected well now.
- **Limiter bulk on the terminal.** limgate rode with the terminal, the limiter stayed off, and the rise took
  10 ns. Fix: limiter bulk on the well.
- **Short lv mirrors.** With unequal fingers at L = 0.5 um in weak inversion, DIBL gave 2.5 times current errors
  and a 40 mV trip spread. Fix: 1 um fingers and L = 2 um mirrors, with the threshold sink on the same ib finger.
- **Voltage-mode gain stages railed** before each crossing and took 1.5 to 3 ns to recover. Fix: the current
  comparator with follower clamps.
- **Terminal power over budget.** Each comparator draws 108 uW from the terminal and vout at 3.3 V and tt, against
  a 0.2 mW share for both comparators and the divider. A 40 uA limit brought it to 73 to 90 uW but made the shallow
  rise 1.8 ns at ss_cold, so the 60 uA limit stays for now.
- **Trip against vout under mismatch.** `clkrec_trip` ramps the terminal through vout at 0.05 mV/ns and reads
  the static trip, with 8 mismatch samples at every corner (schematic, `signoff sim` of 2026-12-21 at commit
  598ce37). The trip lies within -8.8 to +6.9 mV of vout, 3.1 to 3.2 mV sigma, against the rows' 15 mV bound (the
  ss_cold slack of the delay rows at 0.15 V/ns). Mismatch of one device group at a time gives 2.7 mV sigma from
  the reference diode xmref, 1.2 mV from xminput and 1.3 mV from the lv mirrors. At ss_cold with 8 samples the
  20 mV-overdrive fall delay of `clkrec_delay` reaches 1.56 ns in sample 2, because the offset takes part of the
  overdrive. The delay rows are nominal only, and on a sine input the delays stay at 0.77 to 0.93 ns.

## PWM comparator

A PMOS pair with a 15 uA tail compares vea with saw, and a single mirrored pull-down against a fixed pull-up makes
the decision node, followed by a low-threshold buffer.

| Figure (`pwmcmp_delay`, vea 0.25 V, 20 mV/ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| saw crossing vea to pwm falling (ns) | 1.16 | 1.20 | 1.27 |
| saw reset to pwm rising (ns) | 1.27 | 1.36 | 1.57 |
| VDD current (uA) | 54.7 | 50.3 | 59.9 |
| input capacitance on vea (fF) | 21.4 | 21.3 | 19.1 |
| CPU time (s) | 11.7 | 10.8 | 8.3 |

- **Follower-clamp stage reused from clkrec.** Its dead zone at 1.08 V and -40 C gave corner-dependent offsets,
  tripping 1.5 ns early at ff and late at ss. Fix: the plain decision node.
- **Short loads.** With 0.2 um loads the offset spread from -8 to +10 mV and the fall from 1.29 to 1.79 ns. Fix:
  0.4 um loads, now 1.16 to 1.27 ns.
- **Slow rise near the base.** With vea within about 50 mV of the ramp's base, the small overdrive and the
  negative offset make pwm rise slowly or not at all (5.3 ns at vea = 0.12 V, ss_cold; none at ff_hot). In the skip
  regime this can cost a packet that the loop asked for.

## Whole circuit

Every whole-circuit bench (`reg`, `step`, `line`, `stress`) first finds its own operating level in the same deck,
with the same mismatch draw. At DC the integrator capacitor opens the loop, so a bench servo holds vout at voff
plus vea through 1 S. Every operating point then leaves the OTA in its linear range, with vout at the level at
which this circuit's error amplifier balances and vea at that level less voff. The servo is cut by a PWL source
1 ps after t = 0, so the transient's own operating point is one of these and every state of the loop (the OTA's
inner nodes, the integrator capacitor, vfb) starts consistent. Only the ramp trim (vctl) and the vmax
rail (0.13 V below the amplitude) are set by initial conditions, and the tank's inductor is preset to its
steady-state current at t = 0.

- The level search runs with voff = 2.3 V on Sparse and prints `level_v`.
- At 40 uA the transient starts at the level with vea 8 mV above the skip threshold, which lies 12.8 (tt), 14.4
  (ss_cold) and 22.9 mV (ff_hot) above vbase (`skip_threshold`). vea settles 10 to 13 mV above its start value
  within the first carrier period, so the run opens on a burst of packets that raises VOUT until the
  proportional path (about 6.4 mV of vea for each mV of VOUT) takes vea below the threshold, and skipped
  half-cycles follow. The window starts at 30 ns, as the hold-off ends, so that it holds both.
- At 10 mA the transient starts at the level with vea at a value fitted to the runs at each corner, and a first
  run of 0.25 us corrects it. The mean current out of the vout pin over its two carrier periods from 0.1 us
  gives one Newton step on the start value, with 0.13 mA/mV where the conduction angle carries the load and
  0.6 mA/mV where skipped half-cycles do (ss_cold at 3.4 V). The step moves the start value rather than the
  window's vea, because of the settling above.
- The ramp trim starts 8 mV, about one step, above the value at which the sawtooth's own bench settles for the
  corner and window, so that the first reset ends the hold-off and the trim dithers about its value from the
  second window on.

Every run prints `level_v`, `vbase_v` and `vea_start_v`. `reg` measures over whole carrier periods, at 40 uA from
30 ns to 0.5 us and at 10 mA from 0.1 to 0.55 us. A window fails as unsettled unless it meets every test below.

| Test | Limit |
|---|---|
| mean VOUT less the VOUT at which the integrator stops drifting (`vout_settle_v`) | 3 mV |
| drift of VOUT's straight-line trend over the window | 2 mV |
| mean current out of the vout pin less the load, at 1 mA and more (`excess_ma`) | 1 mA, or one packet over the window where half-cycles are skipped (`packet_ma`) |
| packets, and half-cycles skipped after the first packet, below 1 mA | at least one of each |
| vea below its clamp, the error amplifier's ncl (`vea_headroom_mv`) | 20 mV |
| mean of the trim's last two samples at window starts less that of its first two (`vctl_move_mv`) | two of its own steps (`vctl_steps`) |

A window also fails when vea stays more than 20 mV below vbase (vea on its bottom rail). At 40 uA the window's
loss (`loss_window_mw`) holds the burst, which delivers 1.2 to 1.3 mA, so `loss_mw` scales it to the load: the
loss of the whole carrier periods without a packet (`loss_static_mw`) plus the rest times the load over the
delivered current. In the first runs at tt, 3.0 V, and ff_hot, 3.4 V (commit e92578e with the scaling added, one
run each), the window lost 1.32 and 1.88 mW, the static part 0.86 and 1.14 mW, and the scaled loss was 0.87 and
1.17 mW, against 1.5 mW.

`line` holds 3.0 V, ramps the amplitude to 3.4 V in 1 us and holds it (see Line regulation below). `step`,
`release` and `stress` are described with their figures below. Output power is taken from the
current out of the vout pin, so the energy that the 1 uF capacitor takes or gives in the window is counted.

- **A 40 uA window held no packet** (CI run of commit d4c8f0d). vea started at vbase, 12 to 23 mV below the skip
  threshold, and VOUT sank about 0.06 mV/us, so every 40 uA window read the servo's balance and the skip regime
  never ran on transistors. The start above the threshold and the rule above fix it.
- **10 mA windows delivered 11.1 to 12.0 mA** (same run), so their efficiency was taken off steady state, and a
  record that delivered 7 mA with vea on its clamp passed. The first run and the current and headroom tests fix it.
  A first form of the correction took the Newton step from the first run's mean vea, which missed by the settling
  above (ff_hot, 3.0 V: the window still carried 11.4 mA). Its measurement from 52.5 ns read 10.6 mA at ss_cold,
  3.4 V, where the window then carried 13.4 mA, because vea was still settling; it now starts at 0.1 us. At that
  corner a start 5 mV lower moved the window's current by 1.7 mA (0.34 mA/mV) where the conduction angle moves it
  by 0.13 mA/mV.
- **A 15 mV trim start moved the trim three steps in a 40 uA window** that starts at 30 ns. An 8 mV start needs
  one. The range of the samples also counted the skip pattern, whose skipped half-cycles step the trim up (2.4
  steps at ss_cold, 3.4 V, 10 mA, with a settled trim), so the test takes the movement between the window's ends.
- **The level search's operating point failed at ss_cold, 3.0 V, 40 uA, mismatch sample 2** (CI run of commit
  7d99d77). gmin and source stepping failed, and the transient fallback stopped on a singular matrix at the logic's
  output bridge. The `reset` before the operating point brought back the configuration's KLU after the search had
  chosen Sparse, so the operating point ran on KLU, which fails at -40 C (see `level_op` below, where this was
  found). The same deck converged without the `reset`. Sparse is now chosen after the `reset`.

- **A start with vea and the integrator forced by initial conditions kicked vea.** The previous benches started
  from `.ic` on vout, vea and the integrator node. The OTA's inner nodes were then not consistent with vea, and at
  t = 0 vea jumped by 50 to 140 mV (to 0.24 V from 0.099 V at ff_hot, 40 uA) and relaxed over about 100 ns. At
  40 uA that kick fired packets until vea had fallen back below the skip threshold. This was the charge that raised
  VOUT by 3 mV without a counted packet in ff_hot mismatch sample 2 (both amplitudes), which then failed as
  unsettled. At 10 mA the runs needed a 0.3 us first run to measure the vea that the loop held. With the servo's
  operating point as the start, the first run is gone, and its 0.25 us of carrier a run is saved.
- **A DC sweep of the level failed at ss_cold.** A first level search swept vout from 2.35 to 2.65 V and took
  the crossing of vea. At -40 C the sweep stopped after a few points, and on KLU even the servo's single operating
  point failed, while on Sparse 1.3 it converged. The operating points now run on
  Sparse, and the solver is switched to KLU for the transient (see Convergence).
- **A DC sweep through the skip threshold stopped two runs.** A first version of the 40 uA start swept the servo
  so that vea passed through the PWM comparator's trip with the ramp at its base, and started vea 0.5 mV above
  the trip. In the CI run of commit 7e39baf, two tt runs of mismatch sample 4 at 40 uA (3.0 and 3.4 V) stopped
  that sweep with "timestep too small" one point after the comparator flipped (vea 0.089 V, trip 0.112 V). A
  finer step of 0.5 mV stopped it at the flip, and a DC iteration limit of 200 did not help. The sweep was
  dropped for the start at the ramp base above.
- **The tank started with a DC offset.** With no initial current in the 0.7 uH inductor, the tank's steady state
  needs a DC offset current of up to 55 mA that decays with L/R of about 175 ns through the source and the tank's
  own resistance, and shifts both terminals while it does. The inductor is now preset through its operating point,
  as in `stage_off`.
- **Efficiency falls with amplitude.** In the first CI run's `reg` at tt the efficiency read 83.7 % at 3.0 V,
  64.2 % at 3.3 V and 59.2 % at 3.4 V, all at 10 mA. The PFET conducts from d_on after t1, where the source already
  stands 0.3 to 0.6 V above VOUT, so the drop across the 2 ohm source and the switches is taken at the source's
  voltage. Those figures also left out the output capacitor and included the selectors' loss (`stage_off`).

### Line regulation

`line` runs once at 10 mA. The carrier is a B source between sa and sb whose amplitude follows a PWL node
(`envelope`): 3.0 V from the start, a ramp from 0.65 us to 1.65 us, and 3.4 V after it. The source keeps the bench's
2 ohm and tank, and the run starts from the level search at 3.0 V. The post finds the ramp in the saved envelope.
The level before is taken from 0.2 us to the start of the ramp, which is `reg`'s window, and the level after over
the record's last 0.45 us. Both windows must pass `reg`'s checks. `excursion_mv` is the largest distance of VOUT
from the level before, between the start of the ramp and the window after.

The ramp raises the charge of every packet, and vea must fall by about 57 mV at tt (from 0.184 to 0.127 V). The
proportional path takes it down at once, for an error of about 6 mV at VOUT, and the integral path then removes
that error with the integral zero's time constant of about 6 us. The trim follows the window from 13.8 to 17.5 ns
during the ramp (vctl falls from 0.484 to 0.437 V at tt) and has settled by 1.7 us, so it is the output that sets
the length of the run. The window after first passes the 3 mV test against `vout_settle_v` when it ends at
7.65 us at tt, 3.65 us at ss_cold and 6.65 us at ff_hot, so the run stops at 8.15 us.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| level before, 0.2 to 0.65 us (V) | 2.5057 | 2.5053 | 2.5077 |
| largest excursion (mV), and when | +6.46 at 2.74 us | +6.09 at 1.82 us | +5.64 at 2.45 us |
| level after, 7.70 to 8.15 us (V) | 2.5083 | 2.5081 | 2.5084 |
| vout_v less vout_settle_v in that window (mV) | +2.63 | +1.78 | +1.43 |
| dvout_mv | 2.60 | 2.88 | 0.73 |
| window after first passing the settling test, ends at (us) | 7.65 | 3.65 | 6.65 |
| level after, 9.20 to 9.65 us (V), and dvout_mv | 2.5076, 1.93 | 2.5078, 2.51 | not run |
| half-cycles that conduct in a window after the ramp | 11 to 12 of 12 | 5 to 8 of 12 | 11 to 12 of 12 |
| transient CPU (s), and carrier time (us) | 1405, 9.65 | 1148, 9.65 | 1238, 8.15 |

These figures come from `signoff sim signoff/ocarectifier.toml line --corner CORNER --samples 0` on the deck of
commit 6a81a2f, the schematics of the blocks with the extracted power stage. The tt and ss_cold runs were taken on
to 9.65 us, and their 8.15 us figures are the post's on the first 8.15 us of those records. The ff_hot run is the deck
as it stands, of 8.15 us. Windows were checked every 0.25 us. At every corner the level after is still 1.4 to
2.6 mV above the level at which the integrator stops (`vout_settle_v`), so `dvout_mv` reads that much more than
the settled change.

- **The first run ended unsettled.** A first tt run of 6.65 us left the window after the ramp 3.53 mV above
  `vout_settle_v`, against the 3 mV of the settling test. Cause: the proportional error that the ramp leaves (6 mV
  at 2.9 us) decays with the integral zero, at about 0.9 mV a microsecond. Fix: the run goes on to 8.15 us.
- **The windows carry more current than the load.** Before the ramp the vout pin carries 11.1 to 11.4 mA at
  10 mA at every corner, because the level search starts vea at its fitted value. At ss_cold after the ramp, where
  about half of the half-cycles are skipped, the mean over one window moves between 6.6 and 11.6 mA, in steps of
  about 1.65 mA for one packet more or less.

### Level under mismatch

`level_op` (benches/level_op.sp) runs the level search's operating point and nothing else. The deck is the whole
circuit in its bench surroundings with the servo of benches/rectifier.inc, at 3.0 V and 40 uA, and it prints
`vout_v`, the VOUT at which the error amplifier balances. A sample takes about 2 s, so the row `level_mismatch`
judges 30 samples at each corner, with the mean plus and minus 3 sigma held to 2.425 to 2.575 V. In the operating
point the carrier stands at zero, so the level does not depend on the amplitude, and the load only moves vea by
the servo's 1 ohm.

| Corner | Samples with a value | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Lowest, highest (V) |
|---|---|---|---|---|---|---|
| tt | 30 | 2.50675 | 8.40 | 2.4816 | 2.5319 | 2.4857, 2.5234 |
| ss_cold | 30 | 2.50641 | 8.35 | 2.4814 | 2.5315 | 2.4855, 2.5233 |
| ff_hot | 30 | 2.50874 | 8.55 | 2.4831 | 2.5344 | 2.4873, 2.5250 |

The figures come from `signoff sim signoff/ocarectifier.toml level_op --corner CORNER --samples 30` at commit
8e4b420, the schematics of the blocks with the extracted power stage. A sample takes about 2 s.

- **The level search's reset brings back KLU.** benches/level.inc sets `option sparse` and then runs `alterparam`
  and `reset`. The reset reloads the circuit with the configuration's options, so its operating point runs on KLU
  ("Using KLU as Direct Linear Solver" in every run.log). A first `level_op` with that sequence reproduced the CI
  failure at ss_cold, sample 2: gmin and source stepping failed, and the transient fallback stopped with
  "singular matrix: check node a.xdut.abridge_out#branch_1_0" and "Transient op failed, timestep too small". At tt
  samples 4, 9, 17 and 26 needed the fallback. On Sparse, without the reset, ss_cold sample 2 converges by
  dynamic gmin stepping (2.5111 V). Fix: `level_op` sets Sparse and runs no reset, and the level search sets
  Sparse after its reset.
- **The transient fallback is no operating point.** When gmin and source stepping fail, ngspice runs a
  pseudo-transient from the initial conditions for a fixed 10 us and takes its last point. At tt it gave 2.5093 V
  for sample 26 (and 2.5084 V for sample 9), where Sparse's direct solution is 2.5049 V (2.5073 V). Fix:
  `level_op` turns the fallback off (`optran 1 1 1 0 0 0`), so a failed operating point voids the run.
- **ss_cold, sample 28 had no operating point on Sparse** in the first runs (commit 6096faf). Dynamic and true gmin
  stepping failed, and source stepping stopped with the supply at 0.19 V of 1.08 V. 20 and 100 steps of either
  kind and `itl1=1000` did not help. With the bench changes of the next commits (the start values that the level
  search's deck defines) the same sample converged, and all 90 samples did.
- **A seed made it worse.** `.nodeset` on VOUT, vmax and vea, tried for the CI failure above, left 5 of 30 ss_cold
  samples without an operating point, and was dropped.

## Load edges

Three benches run the whole circuit through a load edge of 100 ns between 40 uA and 10 mA. Each takes the
level before the edge as the mean VOUT over a stretch before it, which must drift less than 2 mV, and each fails a
record that does not hold what its figures describe.

| Bench | Start | Edge | Record | Prints |
|---|---|---|---|---|
| `step` | 40 uA, vea 8 mV above the corner's skip threshold | to 10 mA at 0.5 us | 4.5 us at 3.4 V, 5.5 us at 3.0 V, 14.5 us at ss_cold and 3.0 V | undershoot_mv, lowest_us, recovered_mv, settle_us |
| `release` | 10 mA, vea at the corner's fit | to 40 uA at 0.4 us | 2.4 us | overshoot_mv, vout_peak_v, peak_us, vea_low_v, vea_low_us, stopped_us, first_packet_us or no_packet_for_us |
| `stress` | 40 uA or 10 mA, at 3.4 V | to the other load at 0.45 us | 0.7 us, every node saved from 0.3 us | vpair_max_v |

The turning point after an edge is the lowest (or highest) mean of VOUT over one carrier period, so that the
ripple cannot move it along a flat bottom. A record whose turning point falls in the last fifth of the time
recorded after the edge fails, since VOUT may still be moving there. The undershoot and the peak are taken from
VOUT itself, ripple included. `step` also fails when the mean of its last 0.2 us lies more than 25 mV from the
level before the step, and only then takes settle_us against that level. `release` lists every window of the
recovered clocks as conducting or skipped (`measure.half_cycles`, from which `reg` counts too). It fails
when no half-cycle conducts before the release, and takes conduction as stopped at the first of four skipped
half-cycles in a row. When no half-cycle conducts after that, it prints no_packet_for_us, the time from the
release to the last whole window, which bounds the first packet from below. `stress` fails a window that does
not hold one whole edge and two carrier periods after it. The row `release_peak` holds vout_peak_v to the
specification's output window (at most 2.575 V) at both amplitudes and every corner.

After a release the rectifier keeps delivering until the proportional path and the integrator have pulled vea
below the skip threshold. Then only the 40 uA load, the divider and the rectifier's own draw discharge 1 uF, and
VOUT sank about 0.06 mV/us in the runs below. From 4 to 9 mV above its level VOUT therefore needs about 70 to
150 us to come back, and vea falls meanwhile, so the first packet after the stop lies far beyond any record that
CI can afford. No run so far has held one.

### Runs

From `signoff sim signoff/ocarectifier.toml BENCH --corner CORNER --samples 0`, extracted power stage, with the
decks and measurements of commit 311e251 (step to 5 us, release to 3.4 us), or of commit 4d492bf where the record
is 4.5 us or 2.4 us. The CPU time is ngspice's transient analysis on one thread, on a machine shared with other
simulations.

| `step` | Record (us) | Undershoot (mV) | Lowest point after the step (us) | Back by the end (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt, 3.0 V | 5.0 | 7.17 | 2.75 | 0.83 | 659 |
| tt, 3.4 V | 4.5 | 3.96 | 1.46 | 1.21 | 656 |
| ss_cold, 3.0 V | 5.0 | fails, lowest point 4.45 us after the step | | | 597 |
| ss_cold, 3.0 V, the same deck run to 20.5 us by hand | 20.5 | 3.89 | 9.43 | 2.47 | 2743 |
| ss_cold, 3.4 V | 5.0 | 3.87 | 0.61 | 1.64 | 579 |
| ff_hot, 3.0 V | 5.0 | 7.95 | 2.16 | 2.53 | 659 |
| ff_hot, 3.4 V | 4.5 | 5.27 | 1.09 | 2.88 | 638 |

| `release` | Record (us) | Overshoot (mV) | Peak (V) | Peak after the release (us) | Stop after the release (us) | vea at the end (V) | No packet for (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 3.0 V | 3.4 | 9.31 | 2.5148 | 1.16 | 1.15 | 0.0877 | 2.96 | 400 |
| tt, 3.4 V | 2.4 | 3.96 | 2.5101 | 0.42 | 0.41 | 0.0987 | 1.96 | 286 |
| ss_cold, 3.0 V | 3.4 | 6.71 | 2.5118 | 0.72 | 0.71 | 0.1020 | 2.96 | 387 |
| ff_hot, 3.0 V | 3.4 | 8.72 | 2.5163 | 1.15 | 1.15 | 0.0792 | 2.96 | 370 |
| ff_hot, 3.4 V | 2.4 | 3.93 | 2.5119 | 0.45 | 0.45 | 0.0970 | 1.96 | 264 |

| `stress`, 3.4 V | Worst pair (V) | Device and nodes | CPU (s) |
|---|---|---|---|
| tt, 40 uA, step to 10 mA | 3.496 | extracted wiring capacitance xdut.xps.cw144, gb to rfb | 81 |
| tt, 10 mA, release to 40 uA | 3.470 | the same | 112 |
| ff_hot, 40 uA, step to 10 mA | 3.510 | extracted wiring capacitance xdut.xps.cw116, ga to rfa | 65 |

The 5 us steps and the 3.4 us releases were also cut to 4.5 us and 2.4 us and measured again. Every cut record
passes with the same turning point, except the ss_cold 3.0 V step, which fails with its lowest point 3.95 us after
the step. Cut to 14.5 us it passes, with the lowest point 9.43 us after the step at 67 % of the record after it.
The other steps turn at most 69 % of the way through 4.5 us, and the releases at most 58 % of the way through
2.4 us.

In CI these benches cost about 4.9 ks of CPU for the six steps (1.9 ks of it the ss_cold 3.0 V step, the longest
single run at about 32 minutes), 1.8 ks for the six releases and 0.6 ks for the six stress runs, and `model_step`
runs its transistor step 2.6 us longer at each corner (about 1.1 ks for the three). Against the 1.9 us step and the
0.45 us stress runs before, that is about 6.7 ks more, or 14 minutes on 8 cores. These are estimates from the runs
above at about 130 s a microsecond, not from a CI run.

- **The start above the skip threshold moved the lowest point later.** With the burst-then-skip start at 40 uA
  (Whole circuit), vea stands below the skip threshold when the load steps, and at tt and 3.0 V the lowest point
  came 3.16 us after the step, 79 % of the way through the 4.5 us record (5.55 mV down, commit 301ad0c). The
  3.0 V steps now run 5.5 us.
- **The step ended while VOUT still fell.** The first `step` ran to 1.9 us, 1.4 us after the step, and took the
  undershoot as the droop up to then and settle_us from a record that held neither the lowest point nor any
  recovery. Fix: the record runs past the lowest point, and the rule above fails it otherwise.
- **At ss_cold and 3.0 V the shortest pulse carries just under 10 mA.** Every half-cycle conducts from about
  1 us after the step on, yet VOUT sinks about 0.04 mV/us for 8 us while the integrator raises vea from 0.124 to
  0.147 V at about 2.7 mV/us. The likely cause, inferred from the gating's shortest pulse of 3.4 to 3.5 ns at
  ss_cold and not probed in this run, is that a higher vea gives no more current until the ramp crosses it later
  than that pulse ends, so the loop has no proportional gain over those 23 mV. VOUT turns 9.4 us after the step,
  3.9 mV down. The row is met by a wide margin, and the design was not changed. The deck runs this one case for
  14.5 us, which costs about 1.2 ks of CPU more than the other steps.

## Convergence

The first circuit's whole-circuit runs stopped with "timestep too small" at random places (21 of 78 runs in its
CI run). The cause was traced with a small library, loaded into ngspice for this investigation only and not
part of the project, which wraps the kit's compiled PSP and r3_cmc models, reports the first evaluation that
returns a value that is not a number, and prints the nodes that move most in each Newton iteration.

- **What stops a run.** In the deck `reg` at tt, 3.4 V and 40 uA, which stopped at 83.93 ns every time, the
  failing time point is one step of 0.32 ns across the rise of ca. Within that step clock recovery trips, the
  gating latch sets, ga rises and the A level shifter flips. After 25 iterations node a_shift jumps from 0.14 V to
  405 V in one Newton update, then to kilovolts, and eight iterations later the PSP evaluations return NaN. The
  same trace on three more stops (reltol 1e-3 at 677 ns, and ff_hot at 3.4 V and 40 uA at 91 ns and 235 ns)
  shows the same pattern: the gating latch, ga, the input buffers of the power stage and the level shifter leave
  the rails by kilovolts within one or two iterations while a latch passes its switching point.
- **Why it never recovers.** ngspice raises the transient iteration limit to at least 100 a time point, so a
  diverging iteration has time to reach 1e6 V. The kit's compiled PSP has no Newton limiting, unlike the SPICE
  built-in MOS models, so nothing bounds an update. After the failed time point ngspice cuts the step and starts
  the next attempt from the last iterate, which now holds NaN, so every smaller step fails too.
- **Smaller excursions recover.** Iterates of 20 to 400 V at std-cell stack nodes, the sawtooth's latch and the
  gating latch occur several times a period and recover. A run stops only when one grows past the range in which
  PSP evaluates to a number.

Any change of a deck moves its stop, so each attempt was judged on decks that had stopped, 2 us of `reg` each on
the old bench, at tt, ss_cold and ff_hot, nominal and mismatch seeds. The decks of the first, second, third and
fifth rows, and three of the nine in the sixth and of the five in the last, were meant to cover 3.0 V and 10 mA
too, but a slip in the script that wrote them left every one at 3.4 V and 40 uA. The other decks cover 3.0 and
3.4 V at 40 uA and 10 mA as intended.

| Attempt | Decks | Stopped | Verdict |
|---|---|---|---|
| Sparse 1.3, step ceiling 0.2 ns | 7 | 3 | no |
| Sparse 1.3, step ceiling 0.2 ns, 73 fF on a_shift and b_shift to balance the level-shifter latch | 2 that had stopped | 1 | no |
| KLU, step ceiling 0.2 ns | 4 that had stopped with Sparse | 0 | helps |
| KLU, step ceiling 0.2 ns, chgtol 1e-13 | 6 | 2 (both ff_hot) | no |
| Sparse 1.3, step ceiling 0.05 ns | 2 that had stopped | 0 | helps |
| KLU, step ceiling 0.05 ns, chgtol 1e-13 | 9, five of which had stopped | 0 | cures |
| KLU, step ceiling 0.1 ns, chgtol 1e-13 | 5 that had stopped | 0 | cures, kept |

The whole-circuit benches therefore run on KLU (`[spice] options` of the configuration) with a 0.1 ns step
ceiling. Both bear on the cause: the ceiling keeps a latch from passing its switching point inside one long step,
so Newton starts near the solution, and the jump from a sane iterate to kilovolts in one update (ff_hot, 91 ns)
points at the linear solve, which KLU does differently. The solver's internals were not examined.

In the `.ci/run` of commit 854ac2e in a clean clone, no whole-circuit run stopped (78 runs). In the full
`signoff run` just before it, with the same numerics but without the 10 mA runs' short first run, 1 of 81 runs
stopped (ff_hot, 3.0 V, 10 mA, mismatch sample 2, at 1.197 us), the hardest sample met. Since the runs start from
the servo's consistent operating point, no transient has stopped: none of 78 in the `.ci/run` of commit 7e39baf
(where two 40 uA runs stopped in a DC sweep of their start, since dropped, see Whole circuit) and none of 78 in the
`.ci/run` of commit a3c0fea, all on the extracted power stage.

## CPU time

A whole-circuit run evaluates about 240 PSP instances at about 12 us each (measured with the same library), so a
Newton iteration costs about 4 ms, and a carrier period takes about 1000 time points of 3 to 5 iterations. The
tolerances were compared on one deck, `reg` at tt, 3.3 V and 10 mA from its start to 400 ns, averaged from 200 to
400 ns, against a reference at reltol 1e-5:

| Setting | Iterations | VOUT (mV from reference) | Efficiency (points from reference) |
|---|---|---|---|
| reference, reltol 1e-5, Sparse or KLU | 56 667 | 0 | 0 (69.00 %) |
| reltol 1e-4, the first circuit's setting | 29 417 | -0.01 | -0.05 |
| reltol 1e-4, chgtol 1e-13 | 18 251 | -0.05 | -0.20 |
| reltol 1e-4, trtol 20 | 21 896 | -0.02 | -0.16 |
| reltol 1e-3 | 14 867 | -0.08 | -0.58 |
| reltol 1e-4, chgtol 3e-13 | 14 620 | -0.12 | -0.87 |
| reltol 3e-4, chgtol 1e-13 | 13 762 | -0.10 | -0.55 |
| reltol 1e-4, chgtol 1e-13, KLU, step ceiling 0.1 ns (kept) | 20 449 | -0.02 | -0.14 |
| reltol 1e-4, chgtol 1e-13, step ceiling 0.05 ns | 29 383 | +0.02 | +0.01 |

The kept setting takes 30 % fewer iterations than the first circuit's at the same accuracy. Every looser setting
above misses the 0.5-point bound, so tolerances are not the way to the 50 s a microsecond that is asked for.

A profile of the first 0.2 us of the same deck (tt, 3.3 V, 10 mA; ngspice's `rusage all` and the library that
times each model evaluation) shows where the time goes. The deck holds 273 PSP instances, which take 12.6 us an
evaluation, and 49 r3_cmc resistors at 3.5 us. Loading the matrix is 92 % of the analysis time, the factor and
solve 5 %. The run takes 3.7 Newton iterations a time point and about 1200 time points a carrier period, and 60 %
of its accepted time points sit at the 0.1 ns step ceiling. The other 40 % fall within the edges of the
half-cycle, at 10 to 60 ps, where the latches, comparators and drivers switch.

| Step ceiling (same deck, 0.2 us) | Time points (rejected) | Iterations | Analysis time |
|---|---|---|---|
| 0.1 ns (kept) | 3228 (506) | 11 898 | 43.2 s |
| 0.15 ns | 2771 (557) | 10 673 | 36.5 s |
| 0.2 ns | 2627 (623) | 10 772 | 38.9 s |
| none | 2389 (726) | 11 905 | 41.4 s |

Without the ceiling the steps between edges grow, but Newton then fails more often at the edges and the
iterations stay the same. A 0.15 ns ceiling saves 15 %, and a 0.2 ns ceiling is the setting on which two of six
ff_hot decks stopped, so the ceiling stays at 0.1 ns. The cost is set by the number of PSP instances and by the
edges of the half-cycle, about 3.5 ms an iteration and 4000 iterations a period. Reaching 50 s a microsecond would
take a quarter of either. The kit cells held 94 of the 273 instances with the hand-written gating, and hold about
140 of about 320 with the finished logic. This stays open in `signoff/pending`.

The runs were shortened instead, since each now starts from a consistent operating point at its own level (see
Whole circuit): `reg` 0.65 us with no first run, `line` two runs of 0.65 us, `stress` 0.45 us. Since then every
`reg` run has a first run again (0.45 us, to find its own trim and vea), `line` has become one run of 8.15 us with
the amplitude ramp, about 970 to 1240 s of transient CPU a corner (see Line regulation), and `step`, `release` and
`stress` run as long as their load edges need (see Load edges).

From the `.ci/run` of commit a3c0fea in a clean clone (ngspice's transient analysis time, one thread each, runs
in parallel on 8 cores, 1147 s of wall time for the whole CI run; whole-circuit runs on the extracted power stage):

| Bench | Carrier time a run | CPU time a run | CPU a microsecond | Runs | Stopped |
|---|---|---|---|---|---|
| reg, 10 mA | 0.65 us | 74 to 116 s | 113 to 178 s | 33 | 0 |
| reg, 40 uA | 0.65 us | 56 to 84 s | 86 to 130 s | 30 | 0 |
| step | 1.9 us | 210 to 240 s | 111 to 126 s | 6 | 0 |
| line | two runs of 0.65 us | 70 to 91 s for the second | 108 to 140 s | 3 | 0 |
| stress | 0.45 us | 41 to 69 s | 91 to 153 s | 6 | 0 |

The operating points of the level search add about 10 to 30 s to each run. A run now costs about 90 to 180 s of
CPU a microsecond of carrier, down from 170 to 230 s before the consistent start, but still two to three times the
50 s asked for.

From the `.ci/run` of commit 21c31ce in a clean clone (ngspice's transient analysis time summed over a run's first
run and the run measured, one thread each, on 8 cores; 4369 s of wall time for the whole CI run, 3445 s of it the
spec check):

| Bench | Carrier time a run | CPU time a run | Runs | CPU in all |
|---|---|---|---|---|
| reg, 10 mA | 0.45 us first run (0.75 us skip-served) and 0.55 us | 114 to 168 s | 33 | 4442 s |
| reg, 40 uA | 0.45 us first run and 0.5 us | 85 to 128 s | 30 | 3104 s |
| step | 4.5, 5.5 or 14.5 us | 510 to 2440 s | 6 | 5820 s |
| release | 2.4 us | 263 to 332 s | 6 | 1826 s |
| line | 0.45 us first run and 8.15 us | 1432 to 1753 s | 3 | 4927 s |
| stress | 0.7 us, every node saved | 136 to 247 s | 6 | 987 s |

The whole-circuit benches took about 21 ks of CPU, the model benches most of the rest, and the planted faults
790 s of wall time, so the CI run is 13 minutes over its 60 (signoff/pending, ci_wall_time). signoff queued the
runs in the order of the specification's rows, so the longest single run, the ss_cold step at about 40 minutes
under load, started only after the 63 `reg` runs.

## Long records

`make records` runs what CI cannot afford, at tt, ss_cold and ff_hot and 3.0 V, with the decks of CI and the
configuration records/ocarectifier.toml: 40 uA for 40 us from a burst (benches/light_long.sp), the load step to
12 us (14.5 us at ss_cold, as in CI) and the release to 8 us. It writes
build/records/records.md, and the averaged model is judged against these records. Each figure below is from the
schematic blocks with the extracted power stage.

### 40 uA

The 40 uA record starts as `reg` did at commit d4a8e72: vea 8 mV above the corner's skip threshold, so that the run
opens on a burst, and the trim one step above the corner's fit. The figures after the burst are taken over the
record's last 20 us, whole carrier periods, with the energy that the output capacitor takes or gives counted as
output. The balance is the level search's `level_v`.

| Corner | Packets in 40 us | Burst ends (us) | Packets in the last 20 us | Interval between packets (us) | Mean VOUT less balance (mV) | Ripple (mV) | Loss (mW) | Efficiency (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.12 | 5 | 3.8 to 3.9 | +0.16 | 0.24 | 0.78 | 10.9 | 4213 |
| ss_cold | 6 | 0.09 | 3 | 6.5 to 6.6 | +0.12 | 0.40 | 0.76 | 11.8 | 3853 |
| ff_hot | 16 | 0.23 | 10 | 0.8 to 2.3 | +0.07 | 0.66 | 1.01 | 11.7 | 4189 |

After the burst the loop settles into single packets at a steady interval at tt and ss_cold, and at ff_hot, where
the smallest packet is largest, into an interval that varies between 0.8 and 2.3 us. VOUT stays within 0.2 mV of
its balance. At 40 uA the rectifier's own loss of 0.76 to 1.01 mW, of which the 1.2 V control supply takes
about 0.27 mW at tt (`reg`), dominates the 0.1 mW delivered, so the efficiency is about 11 %. The rest of the
loss was not split here.

### Load step and release

Both start from the fits, as `step` and `release` do in CI (commit 4414324): the step at 40 uA with vea 8 mV above
the corner's skip threshold, so that a burst and skipped half-cycles come before the step, and the release at 10 mA.

| Step to 10 mA, 3.0 V | Record (us) | Undershoot (mV) | Lowest point after the step (us) | Back from it by the end (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt | 12 | 5.55 | 3.16 | 3.71 | 1751 |
| ss_cold | 14.5 | no lowest point in the record | | | 2024 |
| ff_hot | 12 | 5.58 | 2.49 | 4.79 | 1704 |

At ss_cold VOUT fell 1.2 mV within 0.5 us of the step and then kept sinking at about 0.01 mV/us, to 2.6 mV below
its level at 14.5 us, while the integrator raised vea from 0.125 V (1 us after the step) to 0.145 V at about
1.5 mV/us. The shortest gate pulse carries just under 10 mA there (see Load edges), so only the integrator moves
the loop. The burst had left VOUT 0.9 mV above its balance (2.5051 V) when the load stepped, so VOUT stood only 0.3
to 1.6 mV below the balance afterwards, and the integrator, which moves vea by about 1.2 mV/us for each mV of VOUT
error, climbed half as fast as in the run of commit 311e251, whose 40 uA start held vea at vbase with no burst and
which turned 9.4 us after the step, 3.9 mV down. This record stands open in `signoff/pending` under both step rows.

| Release to 40 uA, 3.0 V, 8 us | Overshoot (mV) | Peak (V) | Peak after the release (us) | Conduction stops after (us) | vea's lowest (V) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 7.53 | 2.5128 | 1.01 | 1.00 | 0.058 | 960 |
| ss_cold | 5.84 | 2.5109 | 0.64 | 0.64 | 0.088 | 806 |
| ff_hot | 7.70 | 2.515 | 1.08 | 1.08 | 0.034 | 932 |

No release record holds a packet after conduction stops: 7.57 us later VOUT still stood above its level and vea
still fell, at its lowest at the end of every record.

## Corner crossings

The specification's corners pair slow transistors with cold, high-value passives and fast transistors with hot,
low-value passives at the high supply. The ranges also allow the other pairings, so every block bench is run once
at five crossings of them. These runs are not part of CI, and their rows repeat the block budgets of
`signoff/ocarectifier.toml`. You start them with `make crossings`, which runs `crossings/run.py` on
`crossings/ocarectifier.toml` (two simulations at a time, about 7 minutes) and writes `build/crossings/table.md`.
The target fails when a bench crashes or a row gets no figure. A missed budget is reported in the table and does
not fail the target.

| Corner | MOS | VDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | wcs |
| ff_hot_low | ff | 1.08 | 125 | bcs |
| ff_wcs | ff | 1.32 | 125 | wcs |
| ss_bcs | ss | 1.08 | -40 | bcs |
| ss_hot | ss | 1.08 | 125 | wcs |

The figures below are from the schematic netlists, in the run of `make crossings` of commit 598ce37 on
2026-12-21, without mismatch. Each cell gives the worst figure of the row at that corner. `stage_off` runs at
3.4 V amplitude, and the sawtooth rows take the worse of the 13.8 ns and 17.4 ns windows.

| Bench | Figure | Budget | ss_cold | ff_hot_low | ff_wcs | ss_bcs | ss_hot |
|---|---|---|---|---|---|---|---|
| erramp_ac | phase margin (deg) | at least 45 | 63.9 | 78.0 | 74.4 | 74.8 | 69.9 |
| bias_ac | phase margin (deg) | at least 45 | 80.2 | 80.3 | 80.5 | 80.0 | 87.4 |
| bias_start | start-up (us) | at most 10 | 2.37 | 1.11 | 1.19 | 1.67 | 1.72 |
| ctrl_gating | shortest pulse (ns) | at least 1.5 | 3.43 | 1.95 | 2.45 | 2.58 | 3.11 |
| ctrl_gating | gate in a skipped half-cycle (mV) | at most 100 | 0.21 | 0.17 | 0.25 | 0.31 | 0.18 |
| driver | d_on (ns) | at most 2.5 | 1.23 | 0.99 | 0.79 | 1.24 | 1.48 |
| driver | d_off (ns) | at most 2.5 | 1.76 | 1.49 | 1.34 | 1.70 | 2.17 |
| stage_off | current into VOUT (uA) | -20 to 20 | 0.0006 | 0.38 | 0.51 | 0.0013 | 0.11 |
| clkrec_delay | rise (ns) | at most 1.5 | 1.37 | 0.67 | 0.58 | 1.36 | 1.12 |
| clkrec_delay | fall (ns) | at most 1.5 | 1.40 | 0.89 | 0.83 | 1.38 | 1.24 |
| clkrec_trip | trip less VOUT, rising (mV) | -15 to 15 | +0.9 | -3.7 | -4.5 | +0.9 | -1.0 |
| clkrec_trip | trip less VOUT, falling (mV) | -15 to 15 | -0.6 | -4.6 | -5.4 | -0.6 | -2.2 |
| pwmcmp_delay | fall (ns) | at most 1.5 | 1.20 | 1.07 | 1.29 | 1.18 | 1.04 |
| sawtooth_trim | ramp end less vtop (mV) | -20 to 20 | +3.8 | +7.2 | -3.2 | -7.5 | +4.4 |
| sawtooth_trim | half-cycles to settle | at most 30 | 17 | 30 | **32, missed** | **49, missed** | 12 |

Every block works at every crossing. The only misses are in the trim's settling with the 17.4 ns window, and
they were not mended in this round.

- **ff_wcs, 32 half-cycles.** The trim reaches the band in 20 half-cycles. Then the latch decides down twice
  while the ramp ends 4 to 9 mV below vtop, so the 32nd ramp ends 20.1 mV low.
- **ss_bcs, 49 half-cycles.** The trim reaches the band in 8 half-cycles, but each pump step of 5.3 mV moves the
  ramp end by 24 mV here, against 10 to 20 mV at ff_wcs and ff_hot, because the low rppd and cap_cmim values and
  the cold pair raise the gain from vctl to the ramp end. The ramp then alternates between about 5 mV above and
  19 mV below vtop, and the 49th ramp ends 20.6 mV low.

A smaller ramp mirror was tried to bring the settled vctl nearer the 0.5 V start (xmrc at 1.6 um against the
2 um diode, 0.8:1). It met 30 half-cycles at tt, ss_cold and ff_hot for both windows (worst 25, at ff_hot with
17.4 ns, against 32 now), and ff_wcs and ff_hot_low dropped to 11 and 24, with the ramp end within 8.4 mV of vtop.
ss_bcs still took 32 half-cycles, and with a 10 ns window at ss_cold the trim had not arrived after 50 half-cycles
(-41 mV, against 33 half-cycles now). The change only moves the miss from long windows to short ones, so it was
not kept. These runs were made with `signoff sim` on a copy of commit 598ce37 with that one change. A bang-bang
trim can reach a settled vctl from 0.32 to 0.62 V (20 ns at ff_hot, 10 ns at ss_cold) from 0.5 V in 30 half-cycles
only with steps of about 7 mV, which would widen the ss_bcs ripple to about 32 mV. A step that is halved after the
first reversal would serve both.

While these variants were tried, the `sawtooth_trim` deck stopped with "timestep too small" in three of them:
xmrc at 1.5 um (tt, 13.8 ns, at 1.01 us), xmrd at 2.6 um (tt, 13.8 ns, at 0.16 us) and xmrc at 1.4 um (ff_wcs,
17.4 ns, at 1.64 us). The second met NaN at the operating point. The second and third ran to their end with a
0.2 ns step ceiling on the deck's `tran`. The committed sawtooth has not stopped in any run so far, but the bench
needs that ceiling before the sawtooth is changed again.

## Datasheet curves

The datasheet's steady-state curves, its loss split and its load step come from whole-circuit runs at tt with
the drawn power stage, extracted as in CI. None of them is part of CI. You make them with four targets, each of
which builds the extraction first if it is missing:

| Target | Runs | Writes |
|---|---|---|
| `make curves` | bench `curve` of curves/ocarectifier.toml at 3.0, 3.3 and 3.4 V and at 40 uA, 0.3, 1, 3 and 10 mA, two at a time | build/curves/curves.md |
| `make losses` | bench `losses` of curves/ocarectifier.toml at 3.3 V and 10 mA | build/curves/losses_3v3_10m.md |
| `make step` | bench `step` of signoff/ocarectifier.toml at 3.0 V | build/curves/step_3v0 |
| `make plots` | doc/plots.py on the runs above | doc/curve_efficiency.png, doc/curve_vout.png, doc/step_response.png |

Every run folder holds run.json, with the commit it was run from, whether the work tree differed from it, and the
CPU time of the whole `signoff sim` process. `make plots` prints the runs behind each figure and stops when one is
missing. It also draws the averaged model's step over the transistor one, its loop gain at 40 uA and 10 mA, and its
efficiency over PFET width, from the runs of `make model-runs` (model_loop and model_step at tt, under build/model)
and the loss split.

### Curves over load and amplitude

`curve` differs from `reg` only in the start of intermediate loads. It has the same surroundings, level search,
0.65 us run, window of whole carrier periods and settling test. At 40 uA vea starts at the ramp base and at 10 mA
at vea_heavy, as in `reg`. Between them the loop skips half-cycles and vea dithers at the threshold at which
packets start, so these loads start with vea 17 mV above the ramp base (`vea_skip`). Its post prints `reg`'s
figures, the mean current out of the vout pin (`iout_ma`) and the mean vea, and it reports a window that misses the
settling test with `settled = 0` and its reasons instead of failing. `make curves` prints such a point as unsettled
in the table, `make plots` draws it hollow, and `make curves` fails only when a point gives no figures.

The figures below are from the run of `make curves` of commit 7a47eab, at tt on the extracted power stage with
the finished logic. Every point passed the settling test, and no run stopped. The machine was shared with other
simulations, so the CPU times are an upper bound.

| Amplitude (V) | Load (mA) | VOUT (V) | Current out (mA) | Packets | Efficiency (%) | Loss (mW) | Control (uW) | Drift (mV) | Start vea (V) | Settled | Transient CPU (s) | Run CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.0 | 0.04 | 2.5056 | -0.020 | 0 | none | 0.752 | 265 | -0.02 | 0.1000 | yes | 60 | 78 |
| 3.0 | 0.3 | 2.5057 | -0.020 | 1 | -7.1 | 0.758 | 271 | -0.12 | 0.1170 | yes | 63 | 81 |
| 3.0 | 1 | 2.5058 | 0.606 | 2 | 60.1 | 1.009 | 273 | -0.04 | 0.1170 | yes | 64 | 101 |
| 3.0 | 3 | 2.5060 | 3.792 | 7 | 80.7 | 2.275 | 281 | +0.24 | 0.1170 | yes | 72 | 90 |
| 3.0 | 10 | 2.5057 | 11.298 | 11 | 85.8 | 4.671 | 286 | +0.47 | 0.1745 | yes | 81 | 99 |
| 3.3 | 0.04 | 2.5056 | -0.020 | 0 | none | 0.877 | 260 | -0.02 | 0.1000 | yes | 59 | 76 |
| 3.3 | 0.3 | 2.5058 | -0.020 | 0 | none | 0.880 | 264 | -0.12 | 0.1170 | yes | 67 | 85 |
| 3.3 | 1 | 2.5057 | 0.818 | 2 | 61.3 | 1.291 | 268 | +0.02 | 0.1170 | yes | 66 | 84 |
| 3.3 | 3 | 2.5060 | 4.150 | 5 | 78.2 | 2.900 | 273 | +0.25 | 0.1170 | yes | 71 | 90 |
| 3.3 | 10 | 2.5065 | 12.878 | 11 | 82.4 | 6.902 | 281 | +1.04 | 0.1460 | yes | 84 | 104 |
| 3.4 | 0.04 | 2.5056 | -0.020 | 0 | none | 0.919 | 259 | -0.02 | 0.1000 | yes | 60 | 78 |
| 3.4 | 0.3 | 2.5058 | -0.020 | 0 | none | 0.921 | 262 | -0.12 | 0.1170 | yes | 64 | 83 |
| 3.4 | 1 | 2.5057 | 0.873 | 1 | 61.2 | 1.385 | 267 | +0.12 | 0.1170 | yes | 66 | 84 |
| 3.4 | 3 | 2.5061 | 4.436 | 5 | 77.6 | 3.215 | 272 | +0.17 | 0.1170 | yes | 73 | 91 |
| 3.4 | 10 | 2.5063 | 12.482 | 11 | 81.3 | 7.206 | 279 | +0.90 | 0.1365 | yes | 96 | 115 |

The 15 runs took 1339 s of CPU, 1046 s of it in ngspice's transient analyses. The earlier run of commit 7b9abc0,
with the hand-written gating, gave the same VOUT within 0.4 mV and efficiencies within 2 points at 3 and 10 mA.
At 1 mA, where the window holds only one or two packets and its efficiency rests on them, the efficiencies differ
by up to 8 points.

The efficiency is that of the window, with the output power taken at the vout pin, so the charge that the 1 uF
capacitor takes counts as output. It belongs to the window's current out of the vout pin, which is not the load.
At 1 and 3 mA only 1 to 7 of the window's 11 half-cycles conduct, and at a 1 mA load 0.61 to 0.87 mA leaves
the pin. At 10 mA VOUT still rises 0.5 to 1.0 mV over the window, and 11.3 to 12.9 mA leaves the pin. The
efficiency is therefore plotted against that current. At 40 uA and 0.3 mA the window holds no packet, VOUT droops
by the load and the rectifier draws 20 uA from VOUT, so the window has no efficiency. Its loss, 0.75 to 0.92 mW
of which about 260 uW is control power, flows with or without packets, and bounds the efficiency at those loads
from above. At 3.0 V and 0.3 mA the window counts one packet while 20 uA still flows into the pin, so that point
has neither an efficiency nor a bound and is not drawn.

| Amplitude (V) | 40 uA | 0.3 mA |
|---|---|---|
| 3.0 | at most 11.8 % | not drawn |
| 3.3 | at most 10.3 % | at most 46.1 % |
| 3.4 | at most 9.8 % | at most 44.9 % |

VOUT stays between 2.5056 and 2.5065 V over every load and amplitude.

![efficiency](curve_efficiency.png)

Efficiency against the current out of the vout pin, from the runs build/curves/curve_* of commit 7a47eab, tt,
extracted power stage. Triangles are the bounds of the windows with no packet.

![VOUT](curve_vout.png)

VOUT less 2.5 V against the load, from the same runs.

- **`reg` started intermediate loads far from their level.** Run at 1 and 3 mA (3.3 V) from `reg`'s start,
  vea_heavy, vea fell 11 to 15 mV through the window while 7 to 9 mA left the vout pin. At 1 mA the window failed
  the settling test (drift 2.5 mV), and at 3 mA it passed with 1.9 mV of drift and 8.4 mA out of the vout pin. A
  start that rose with the load's 0.65th power (121 mV at 3 mA) gave 3.5 mA out at 3 mA, with vea at 116.6 mV on
  average, 16.7 mV above the ramp base. The intermediate loads now start 17 mV above it.
- **The first 40 uA runs started at the skip threshold.** The bench compared iload_now > 40e-6 to pick the
  intermediate start. The control language reads 40e-6 one unit in the last place below the parameter 4e-05, so
  40 uA also started 17 mV above the ramp base. The bounds are now 50e-6 and 9e-3.

### Loss split at 10 mA

`losses` is a command bench. It reads the netlist that `signoff sim` gives it and puts a 0 V source as an ammeter
at every terminal of every device of the power stage, of every block instance of `ocarect` and of the rectifier's
own pins. The deck is benches/losses.sp, which is `reg` at its 3.3 V and 10 mA point. The power of a device is
the sum of v times i over its terminals, averaged over `reg`'s window of whole carrier periods, and the classes
add up their devices. The extraction renumbers the devices, so each extracted device is named by the schematic
device of the same model, nets and size, with drain and source taken either way round. Devices that are alike,
such as the 13 decoupling capacitors, are paired in order, and a device without a counterpart stops the run. Bare
capacitors (the extracted wiring and the wire loads of `ocarect`) and the extraction's 1e15 ohm tie of floating
metal carry no ammeter, since over whole periods they dissipate nothing to speak of. The run fails when the
classes differ by more than 1 % from the loss at the pins, which is the power into the pins less the power out of
the vout pin, the output capacitor's charge counted as output. The power stage's own pins are checked against
its devices in the same way.

The split below is from the run of `make losses` of commit ef9c1a1, with the hand-written gating, at tt on the
extracted power stage, 3.3 V and 10 mA. It has not been made again with the finished logic: with the ammeters in,
the transient's own operating point failed ("Transient op failed, timestep too small", commit 2e6dc7c), after the
level search without ammeters had converged. Leaving out the nodesets on the two nodes that the XSPICE bridges
drive did not help. The cause is not found yet (signoff/pending, loss_split_logic). The
XSPICE bridges and the d_cosim instance carry no ammeters, and the sequential part's own power is not simulated. Its window passed the settling test, and its own `reg` figures match the `curve` run at that point within
the ammeters' effect: VOUT 2.5065 V in both, efficiency 82.2 % against 82.3 %, loss 6.348 mW against 6.312 mW.
The classes add up to 6.347 mW, 0.02 % under the loss at the pins, and the power stage's devices to 0.02 % under
its own pins (5.854 mW).

| Class | Loss (mW) | Share (%) |
|---|---|---|
| A PFET active diode | 1.822 | 28.7 |
| B PFET active diode | 1.754 | 27.6 |
| NFET clamp pair | 0.887 | 14.0 |
| Level shifters and gate drivers (vmax) | 0.918 | 14.5 |
| Input buffers of the stage (vdd) | 0.009 | 0.1 |
| vmax selectors and their reference | 0.445 | 7.0 |
| Start-up device | 0.000 | 0.0 |
| vmax decoupling | 0.018 | 0.3 |
| Clock recovery | 0.249 | 3.9 |
| Sawtooth | 0.025 | 0.4 |
| Error amplifier | 0.084 | 1.3 |
| PWM comparator | 0.066 | 1.0 |
| Control logic | 0.013 | 0.2 |
| Bias | 0.056 | 0.9 |
| Control blocks in all | 0.493 | 7.8 |
| Sum of the classes | 6.347 | 100.0 |
| Loss at the pins | 6.348 | 100.0 |

The two PFET active diodes take 56 % of the loss, and the level shifters and drivers on vmax and the clamp pair
about 14 % each. The control blocks take 0.49 mW: 0.27 mW from vdd, 0.17 mW through the clock recovery
comparators' inputs on rfa and rfb (87 uW each), and 0.05 mW from vout (25 uW into the error amplifier's divider,
13 uW into each clock recovery comparator). The input buffers of the stage take the other 9 uW of the 278 uW of
control power.

- **Operating point failed with the ammeters in.** The level search's operating point failed, gmin stepping,
  source stepping and ngspice's transient fallback included, so the run had no level. The bench now first runs
  the level search without ammeters, and gives every node and every ammeter's device node its voltage as a
  nodeset.
- **Newton held back by the ammeters' currents.** With abstol at 1 pA, the first 10 ns took 89 000 Newton
  iterations, against 400 without ammeters. At 1 uA they take 6 300, as at 1 mA, with 29 iterations a time point
  against 3. The bench sets abstol to 1 uA, and the run of 0.65 us still took 1047 s of transient CPU (1085 s in
  all), about ten times `reg`. The first try at 1 pA was stopped by the 30-minute limit of `signoff sim`, so the
  bench has 60 minutes.

### Load step

The load step's picture below comes from the earlier runs of commit 7a47eab, `step` to 1.9 us and the same deck run
on to 4 us, before `step` ran past its lowest point. `make step` now runs the `step` bench of
signoff/ocarectifier.toml at 3.0 V as it stands, and `make plots` draws that one record. The picture has not been
drawn again since. Load edges gives the current figures.

![load step](step_response.png)

VOUT less 2.5 V and the load current through the step from 40 uA to 10 mA in 100 ns, 3.0 V, from the runs
build/curves/step_3v0 and build/curves/step_long_3v0 (commit 7a47eab), tt, extracted power stage.

## Power stage layout

layout/power_stage.py draws the cell `power_stage` from the kit's PCells and writes build/gds/power_stage.gds
(`make layout`). It reads each device's size and nets from spice/power_stage.spice, so you change a size in the
schematic and redraw. `make pex` extracts the drawing and merges the fingers of each device, and
signoff/power_stage.toml signs off that netlist. signoff/ocarectifier.toml lists the same netlist for
power_stage, so the benches of the models configuration simulate the drawn stage. `make plot` redraws the picture
below.

![power stage layout](power_stage_layout.png)

### Floor plan

The cell is 288.4 um wide and 467.4 um tall, 0.135 mm2 (CELL.area_um2 is 134 798 um2) against the budget of
0.15 mm2. From the bottom up it contains:

- the vmax decoupling, 13 cap_cmim of 70 um by 70 um in rows of four, whose top plates are joined by TopMetal2
- the vss bus
- the NFET clamp pair
- the rfb and rfa busses
- the PFET active diodes
- the vout bus, and above it the Metal5 lines that carry nref, nbias and vdd from one side to the other.

Side A sits left of the arrays and side B, its mirror image, at the right. Each side holds its input buffers,
level shifter, driver and vmax selector in rows of one device kind, from the bottom up:

| Row | Side A | Side B | Tap |
|---|---|---|---|
| lv NMOS | xia1, xia3 | xib1, xib3 | vss |
| lv PMOS | xia2, xia4 | xib2, xib4 | vdd |
| hv NMOS of the shifter and driver | xla1, xla2, xda1, xda3 | xlb1, xlb2, xdb1, xdb3 | vss |
| hv PMOS of the shifter and driver | xla3, xla4, xda2, xda4 | xlb3, xlb4, xdb2, xdb4 | vmax |
| hv NMOS of the comparator | xmrefn, xmcna, xmsa1n, xmsa2n, xmsa3n | xmcnb, xmsb1n, xmsb2n, xmsb3n | vss |
| hv PMOS of the comparator | xmref, xmcpa, xmsa1p, xmsa2p, xmsa3p | xmcpb, xmsb1p, xmsb2p, xmsb3p | vmax |
| hv PMOS switches | xss, xsa | xsb | vmax |
| resistor | xrref | | none |

A routing channel runs above each row with one Metal3 track for each net of the row. A net that joins rows
further apart, or leaves the block, has a Metal4 trunk on the side facing the arrays, and every trunk runs the
block's full height. The inner nets of the shifter and driver (a_shift_n, a_drive) and of the comparator (cmpa,
sela1, sela2) have pins only in an NMOS row and the PMOS row right above it, so they get no trunk. Their tracks lie
at the top of the NMOS row's channel. The NMOS pins rise to them on Metal2 and the PMOS pins drop to them through
the gap between the rows. The comparator's NMOS and PMOS devices stand in the same columns, so that each of its
joins is nearly one straight Metal2 line. The script orders the local tracks so that no riser crosses a dropper of
another net, and it stops with an error if two Metal2 risers of different nets come closer than 0.21 um.

The reference (xmref, xmrefn, xrref) and the start-up device xss are on side A. Its capacitor xcref sits above
the rows of side B, which is the shorter block, because on side A it would reach the vout bus. The gate_a and
gate_b trunks of the PFET array are joined to the drivers by one Metal4 jumper a row, and a TopMetal2 strap on
each side joins the n-tap ring, the side's vmax trunk and the decoupling.

### Unit and interleave

Each power device is 240 fingers of 10 um in 4 rows of 60 two-finger units. A and B units alternate along a row,
and each row starts with the side that the row below ended with. Neighbouring units share their outer diffusion,
so a row is one strip in which the centre column of each unit is its own terminal:

| Array | Outer columns | Centre of an A unit | Centre of a B unit | Gates of A | Gates of B |
|---|---|---|---|---|---|
| NFET clamp pair | vss | rfa | rfb | rfb | rfa |
| PFET active diodes | vout | rfa | rfb | gate_a | gate_b |

The two gates of an A unit are strapped in poly above the row to a Metal1 and Metal2 gate bus, those of a B unit
below it. Every port is labelled on metal in the top cell, and so are gate_a and gate_b, which `driver` probes.

### Wells and taps

The PFET array sits in one n-well on vmax, with an ntap1 ring and an ntap1 row between its rows, so no P+ is more
than 20 um from a tie (LU.a). The NFET array has the same ptap1 ring and rows on vss, strapped to the vss stripes.
In the side blocks every row has its own tap along its bottom: vss under the NMOS rows, vmax under the hv PMOS
rows and vdd under the lv PMOS row. ThickGateOx covers each hv array and each hv row whole. Note that ntap1 draws
nBuLay under each tie.

### Metal for the peak currents

Each side passes pulses of about 140 mA for 3 ns every half-cycle, which is about 10 mA average and 28 mA rms.
Inside a row each net has a Metal3 stripe 3.1 um wide. Over both arrays run 36 stripes of Metal4 with Metal5 on
top, 2 um wide and 0.6 um apart, 12 for each net. The rfa and rfb stripes pass through both arrays and the gap
between them, where TopMetal1 busses of 8 um join them, and the vss and vout stripes end in TopMetal1 busses of
10 um. A net therefore has 48 um of thin metal across its stripes, which carries 0.2 mA/um average, 0.6 mA/um rms
and 2.9 mA/um at the peak. These widths assume about 1 mA/um of average current in the thin metals at 125 C. The
kit's electromigration tables were not checked, no sign-off check covers current density, and the extraction is
of capacitance only, so the resistance of the busses is not in any simulated figure.

### Sign-off

From `signoff run -j 2 signoff/power_stage.toml` on the layout of commit 2ae48a4, with the netlist of `make pex`:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and its maximal rules | no violation |
| LVS, Magic and netgen | match: 66 devices (49 MOS, 1 rhigh, 16 cap_cmim) and 8 ports |
| pex | 6464 fF of wiring capacitance (CELL.wiring_fF) |
| stage_off_current, extracted, tt / ss_cold / ff_hot | +0.021 / +0.004 / +0.886 uA (limit -20 to 20 uA) |
| fault swapped_gate_straps | caught by LVS |
| verdict | SIGNOFF PASS |

`stage_off` in that sign-off run, against the schematic in
`signoff sim -j 2 signoff/power_stage.toml stage_off --schematic --samples 0`:

| Figure | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|---|---|
| vout_in_ua (uA) | 0.001 | 0.021 | 0.001 | 0.004 | 0.254 | 0.886 |
| vmax_lag_v (V) | 0.103 | 0.178 | 0.117 | 0.208 | 0.102 | 0.159 |
| loss_uw (uW) | 371 | 401 | 331 | 438 | 450 | 449 |

### Extracted capacitance

Wiring capacitance in Magic's extraction of `make pex` (build/extracted/power_stage.spice, the sum of every
capacitor on the net), for this drawing (commit 2ae48a4) and for the first drawing. The first drawing is the layout
that the script of commit 45f0a58 draws, in which every net that joins two rows has a trunk of the block's full
height, extracted by the same `signoff extract` command.

| Net | First drawing, side A, side B (fF) | This drawing, side A, side B (fF) |
|---|---|---|
| cmpa, cmpb | 54.7, 54.5 | 10.6, 10.6 |
| sela1, selb1 | 68.5, 68.2 | 12.9, 12.9 |
| sela2, selb2 | 72.6, 72.2 | 19.9, 19.9 |
| a_shift_n, b_shift_n | 71.6, 69.0 | 20.6, 20.6 |
| a_drive, b_drive | 91.7, 88.7 | 50.2, 50.2 |
| a_shift, b_shift | 65.7, 63.0 | 53.2, 55.4 |
| gsela, gselb | 109.9, 105.1 | 84.0, 90.3 |
| nref | 133.5 | 114.2 |
| nbias | 117.7 | 103.8 |
| gate_a, gate_b | 561.7, 557.1 | 560.7, 562.9 |
| vmax | 1195 | 1172 |
| rfa, rfb | 2727, 2616 | 2705, 2604 |
| vout | 1556 | 1546 |

Of the 10.6 fF on cmpa, 3.9 fF go to vss, 3.5 fF to sela1 (the first inverter's own output), 1.2 fF to nbias
and 1.2 fF to vmax. a_drive keeps 50 fF, 23 fF of it to vmax and 17 fF to vss. The gate nets carry 2.8 times the
200 fF that the schematic once estimated, half of it to vmax from the n-tap rows beside the gate busses, which is
8 % of the PFET gate of about 7 pF. rfa and rfb gain 2.6 to 2.7 pF each, most of it to vss, vout and each other
across the stacked stripes, which is 1.4 % of the tank's 197 pF.

### Driver and selector on the extracted stage

`signoff sim signoff/ocarectifier.toml driver --corner X --samples 0`, with the power_stage entry of the models
configuration (commit cc2ac2e) for the extracted stage and with `--schematic` added for the schematic, which has
the comparator sizes of commit 45f0a58:

| Figure | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|---|---|
| d_on (ns, at most 2.5) | 0.82 | 0.98 | 1.22 | 1.55 | 0.76 | 0.84 |
| d_off (ns, at most 2.5) | 1.33 | 1.53 | 1.75 | 2.28 | 1.30 | 1.38 |
| largest lag of vmax (V) | 0.38 | 0.45 | 0.42 | 0.39 | 0.45 | 0.40 |
| off_peak_ma, an upper bound (mA) | 0.094 | 0.105 | 0.092 | 0.102 | 0.100 | 0.115 |

d_off at ss_cold keeps 0.22 ns of margin and is 0.53 ns above the schematic's. The shifter's input nets a_inv,
a_buf and a_shift still have trunks and carry 53 to 58 fF each, and a_drive carries 50 fF. The whole circuit has
not been run on the extracted stage.

### Simulated netlist

Magic extracts each finger as a device, 1139 MOS instances. layout/merge_fingers.py merges parallel fingers of the
same model, length and terminals into one instance, summing w, ng and the junction areas and perimeters, and
keeps all 219 capacitors. The result has 49 MOS instances, as many as the schematic, and LVS matches it.
`stage_off` at tt on both netlists, measured on the drawing of commit 249595f and not repeated since:

| Netlist | MOS instances | Iterations | CPU time of the transient (s) |
|---|---|---|---|
| schematic (`signoff sim signoff/power_stage.toml stage_off --corner tt --schematic`) | 49 | 60 129 | 37.5 |
| merged extraction (`signoff sim signoff/power_stage.toml stage_off --corner tt`) | 49 | 57 662 | 45.1 |
| merged extraction, in the sign-off run | 49 | 57 662 | 36.7 |

The machine was shared with other runs, and the same extracted deck took from 25 s to 45 s in four runs. The
iteration counts show that the extracted stage costs about what the schematic does.

### Problems met

- **Top plate over a vmax stack.** The first LVS found nref shorted to vmax. The TopMetal1 top plate of xcref
  reached over the stack that joins the PFET n-tap ring to its TopMetal2 strap. Fix: the side blocks' capacitors
  stay inside their block, and the side's vmax stack sits below the capacitors.
- **Long taps.** A ptap1 or ntap1 of more than about 100 um draws its Metal1 30 nm from the edge of the tie, not
  110 nm as a short one does, which left 0.16 um to the next gate bus (M1.b). Fix: the tap rows sit 0.1 um lower.
- **Selector comparators slowed by their wiring.** The comparator runs on about 20 uA, and in the first drawing
  its NMOS sat in the bottom hv NMOS row and its PMOS three rows up, joined by trunks of the block's full height.
  With the comparator sizes before commit 45f0a58, cmpa carried 62 fF and sela1 76 fF, the selector switched too
  late, and `driver` on the extracted stage at tt gave d_off 2.67 ns, a lag of vmax of 1.06 V and off_peak_ma of
  30.1. A second drawing (commit efa12ff, reverted) cut every trunk to the length its rows need and brought cmpa
  to 30 fF and sela1 to 34 fF. It met the driver delays but gave 47.5 uA in `stage_off` at ff_hot, for a reason
  that was not found. Fix: the comparator, and the shifter and driver, each got an NMOS and a PMOS row of their
  own, next to each other, and their inner nets join through the channel between the two rows. The trunks keep
  the block's full height, as in the first drawing, and `stage_off` at ff_hot stays at 0.89 uA.
- **Shifter nets on trunks.** A first try of this drawing gave only the comparator its row pair. cmpa and sela1
  came to 10.6 and 12.9 fF and the lag of vmax to 0.37 V at tt, but a_shift_n (72 fF) and a_drive (89 fF) still
  ran on trunks, and `driver` on the extracted stage gave d_off 2.18 ns at tt. Giving the shifter and driver
  their own pair of rows, with xda4 in the PMOS row, made both nets local and brought d_off to 1.53 ns.
- **Merged Via2 cuts.** Where a PMOS pin drops onto the riser of its own net 0.05 um away, the two Via2 cuts
  overlapped into one 0.24 um wide (V2.a). Fix: a dropper that lands on a riser of its own net takes no via.
- **Capacitors against the vout bus.** With two more rows, xcref above side A's rows would have reached the
  TopMetal1 vout bus, because the side's capacitors then ended at 159.3 um and the bus starts at 140 um. Fix:
  xcref sits on side B, and the script stops if a capacitor of side A reaches the vout bus or one of side B
  reaches the lines.
