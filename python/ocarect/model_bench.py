"""Model benches: the averaged model fitted at this corner and compared with the transistors.

    python -m ocarect.model_bench loop     sweep_err_pct, pm_40u_deg, pm_10m_deg
    python -m ocarect.model_bench step     undershoot_err_pct

Run under signoff, which sets the corner's header and netlist. Every figure printed comes from the averaged
model, fitted to transistor runs made here at the same corner.
"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import loadstep, model, spice
from .waveform import WaveformError, read_table, window, average

AMP = 3.3
CARRIER = 13.56e6
COUT = 1e-6
SWEEP_LOAD = 125.0
# Each level runs free for about 1.1 us, since at tt a level still closes in on its mean with about 0.4 us.
SWEEP_DWELL = 1.2e-6
SWEEP_HOLD = 0.1e-6
HELD_DWELL = 0.4e-6
PAIR_PHASE = 0.3e-6
TRIM_MOVED = 8e-3
TRIM_ABOVE = 0.015
PARALLEL = 3
SPREAD = 0.04
LOOP_TARGETS = (2.5, 2.6, 2.7)
SHORT_ABOVE = (0.005, 0.02)
SETTLE_PERIODS = 4
SETTLED = 0.002
RS_GUESS = 5.0


def say(text):
    print(f"model: {text}", flush=True)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def parallel(jobs):
    """Results of the jobs in order, run on at most PARALLEL threads, each waiting on its own ngspice."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


class HeldPoint(NamedTuple):
    vea: float
    rload: float        # the load that would settle at this vout
    vout: float
    current: float      # the rectifier's own
    trim: float         # mean vctl
    trim_moved: float   # mean vctl of the last period less that of the period two before


def block_figures(folder, window_s):
    """Run the block benches whose figures set the model, and return them."""
    decks = {
        "erramp_ac": ("benches/erramp_ac.sp", {}),
        "erramp_tf": ("benches/erramp_tf.sp", {}),
        "pwmcmp_delay": ("benches/pwmcmp_delay.sp", {}),
        "clkrec_delay": ("benches/clkrec_delay.sp", {"amp": AMP}),
        "driver": ("benches/driver.sp", {"amp": AMP, "currents": 0}),
        "ctrl_gating": ("benches/ctrl_gating.sp", {}),
        "sawtooth_trim": ("benches/sawtooth_trim.sp", {"window": window_s}),
        "skip_threshold": ("benches/skip_threshold.sp", {"window": window_s}),
    }
    figures = {}
    for name, (deck, params) in decks.items():
        run_folder = spice.prepare(deck, Path(folder) / name, params)
        values, cpu = spice.run(run_folder)
        say(f"{name}: {len(values)} figures, {cpu:.0f} s CPU")
        figures[name] = values
        figures[name + ".folder"] = run_folder
    return figures


def need(figures, bench, name):
    value = figures.get(bench, {}).get(name)
    if value is None or not np.isfinite(value):
        raise spice.SimulationError(f"{bench} printed no {name}")
    return value


def error_amp(figures):
    """Fit Kp, the integral zero and the GBW to the erramp's own vea / vout, with its DC gain."""
    table = read_table(Path(figures["erramp_tf.folder"]) / "erramp_tf.dat", ("vea_re", "vea_im"), axis="frequency")
    freq = table["time"]
    measured = -(table["vea_re"] + 1j * table["vea_im"])
    alpha = need(figures, "erramp_tf", "alpha")
    gain = 10 ** (need(figures, "erramp_ac", "gain_db") / 20)
    base = model.ErrorAmp(alpha=alpha, kp=20, tau_z=5e-6, gain=gain,
                          gbw=need(figures, "erramp_ac", "gbw_mhz") * 1e6, vref=0.8, vea_max=np.inf,
                          rdiv=need(figures, "erramp_tf", "rdiv_kohm") * 1e3)
    fitted, worst = model.fit_error_amp(base, freq, measured)
    say(f"error amplifier: alpha {alpha:.4f}, Kp {fitted.kp:.2f}, zero {1 / (2 * np.pi * fitted.tau_z) / 1e3:.1f} kHz, "
        f"GBW {fitted.gbw / 1e6:.1f} MHz, DC gain {20 * np.log10(gain):.1f} dB, fit within {worst:.1f} %")
    return fitted


def plant_from(figures, amp):
    """The rectifier's timing and ramp from the block benches; Rs is left at a guess for the fit."""
    rise = need(figures, "clkrec_delay", "clkrec_rise_ns") * 1e-9
    fall = need(figures, "clkrec_delay", "clkrec_fall_ns") * 1e-9
    gate_on = need(figures, "driver", "d_on_ns") * 1e-9
    gate_off = need(figures, "driver", "d_off_ns") * 1e-9
    pwm = need(figures, "pwmcmp_delay", "pwmcmp_fall_ns") * 1e-9
    shortest = need(figures, "ctrl_gating", "min_pulse_ns") * 1e-9
    # the ramp base as the PWM comparator sees it at the window start
    vbase = need(figures, "sawtooth_trim", "vbase_v") + need(figures, "skip_threshold", "skip_offset_mv") * 1e-3
    vtop = need(figures, "sawtooth_trim", "vtop_v") + need(figures, "sawtooth_trim", "saw_top_err_mv") * 1e-3
    plant = model.Rectifier(amp=amp, carrier=CARRIER, rs=RS_GUESS, d_on=rise + gate_on,
                            d_off=rise + pwm + gate_off, d_window=fall - rise,
                            t_min=shortest + gate_off - gate_on, vbase=vbase, vtop=vtop)
    say(f"rectifier: d_on {plant.d_on * 1e9:.2f} ns, d_off {plant.d_off * 1e9:.2f} ns, window "
        f"{plant.d_window * 1e9:+.2f} ns, shortest conduction {plant.t_min * 1e9:.2f} ns, skip threshold "
        f"{vbase:.4f} V, ramp end {vtop:.4f} V")
    return plant


def sweep_levels(plant, targets, rload):
    """vea levels that put the plant at the target outputs."""
    return [model.vea_for(plant, target, target / rload, reach=0.8) for target in targets]


def padded(values):
    return list(values) + [values[-1]] * (3 - len(values))


OPENLOOP_COLUMNS = ("v(vout)", "v(xdut.vea)", "v(target)", "v(cut)", "v(xdut.xsaw.vctl)")


def held_measure(table, stop, rload):
    """The held point over the two carrier periods before stop.

    With vout held, the rectifier's average current is the load's less the servo's.
    """
    period = 1 / CARRIER
    part = window(table, stop - 2 * period, stop)
    if np.min(part["v(cut)"]) < 0.5:
        raise spice.SimulationError("the servo let go of vout inside the held point's window")
    servo = 10 * part["v(cut)"] * (part["v(target)"] - part["v(vout)"])
    vout = average(part["time"], part["v(vout)"])
    own = vout / rload - average(part["time"], servo)
    if own <= 0:
        raise spice.SimulationError(f"the rectifier gives {own * 1e3:.3f} mA at the held point")
    # Compare with the period two before, since a settled trim's single steps move one period's mean by up to 6 mV.
    last = window(table, stop - period, stop)
    before = window(table, stop - 3 * period, stop - 2 * period)
    moved = average(last["time"], last["v(xdut.xsaw.vctl)"]) - average(before["time"], before["v(xdut.xsaw.vctl)"])
    return HeldPoint(vea=average(part["time"], part["v(xdut.vea)"]), rload=vout / own, vout=vout, current=own,
                     trim=average(part["time"], part["v(xdut.xsaw.vctl)"]), trim_moved=moved)


def describe(point):
    return (f"vea {point.vea:.4f} V, vout {point.vout:.4f} V, rectifier {point.current * 1e3:.3f} mA, "
            f"trim {point.trim:.4f} V, {point.trim_moved * 1e3:+.1f} mV over two periods")


def held_run(folder, plant, vea, targets, vctl_start, dwell, rload):
    """One open-loop run with vea held and vout held by the bench servo at each target in turn for dwell."""
    params = {"amp": plant.amp, "rload": rload, "vctl_start": vctl_start, "levels": len(targets), "dwell": dwell,
              "hold": dwell - 2e-9}
    params.update({f"vea{k + 1}": vea for k in range(3)})
    params.update({f"vout{k + 1}": value for k, value in enumerate(padded(targets))})
    run_folder = spice.prepare("benches/openloop.sp", Path(folder), params)
    spice.run(run_folder)
    return read_table(run_folder / "openloop.dat", OPENLOOP_COLUMNS)


def checked_point(table, stop, rload, name):
    """The held point before stop, failed while its ramp trim still walks."""
    point = held_measure(table, stop, rload)
    say(f"{name}: {describe(point)}")
    check_trim(point, name)
    return point


def check_trim(point, name):
    """Fail a held point whose ramp trim still walks, since its current then follows the trim and not vout."""
    if not np.isfinite(point.trim_moved) or abs(point.trim_moved) >= TRIM_MOVED:
        raise spice.SimulationError(f"{name}: the ramp trim moved {point.trim_moved * 1e3:+.1f} mV over two "
                                    f"periods, not under {TRIM_MOVED * 1e3:.0f} mV")


def held_point(folder, plant, vea, target, vctl_start, rload=SWEEP_LOAD):
    """One open-loop point with vea held and vout held at target by the bench servo for HELD_DWELL."""
    table = held_run(folder, plant, vea, [target], vctl_start, HELD_DWELL, rload)
    return checked_point(table, HELD_DWELL - 2e-9, rload, Path(folder).name)


def held_pair(folder, plant, vea, target, vctl_start, rload=SWEEP_LOAD):
    """Two held points at one vea, SPREAD below and above target, in one run.

    vout is held low for two phases of PAIR_PHASE, so that the trim can walk from its start to its own value in
    the whole circuit, and then high for one, which needs about one period more of trim.
    """
    low, high = target - SPREAD, target + SPREAD
    table = held_run(folder, plant, vea, [low, low, high], vctl_start, PAIR_PHASE, rload)
    return [checked_point(table, stop, rload, f"{Path(folder).name} {side}")
            for side, stop in (("low", 2 * PAIR_PHASE - 2e-9), ("high", 3 * PAIR_PHASE - 2e-9))]


def balance(low, high, rload):
    """The vout between two held points at one vea where the rectifier's current equals the load's.

    Points are (vea, rload, vout, current, ...).
    """
    v1, i1, v2, i2 = low[2], low[3], high[2], high[3]
    excess1, excess2 = i1 - v1 / rload, i2 - v2 / rload
    if not np.all(np.isfinite([v1, i1, v2, i2])) or excess1 == excess2:
        raise spice.SimulationError("the held points give no balance")
    return v1 + (v2 - v1) * excess1 / (excess1 - excess2)


def trim_at(low, high, vout):
    """The settled vctl of two held points, taken on a straight line to vout."""
    if low.vout == high.vout or not np.all(np.isfinite([low.trim, high.trim, vout])):
        raise spice.SimulationError("the held points give no trim")
    return low.trim + (high.trim - low.trim) * (vout - low.vout) / (high.vout - low.vout)


def settled_level(table, stop, free_from):
    """vea and vout over the last SETTLE_PERIODS periods before stop, and how far vout moved from the block before.

    Means of blocks of SETTLE_PERIODS carrier periods are compared, so that the trim's dither averages out.
    """
    block = SETTLE_PERIODS / CARRIER
    if stop - 2 * block < free_from:
        raise WaveformError(f"the level runs free for {(stop - free_from) * 1e6:.2f} us, less than two blocks of "
                            f"{SETTLE_PERIODS} periods")
    last = window(table, stop - block, stop)
    before = window(table, stop - 2 * block, stop - block)
    vout = average(last["time"], last["v(vout)"])
    moved = vout - average(before["time"], before["v(vout)"])
    return average(last["time"], last["v(xdut.vea)"]), vout, moved


def release_time(plant, vout, vea):
    """The end of the hold nearest SWEEP_HOLD that falls midway between two packets.

    The free ripple crosses its mean there. Released anywhere else, the mean starts off by the load's fall over the
    time to that point, about 2 mV a nanosecond at 20 mA on 10 nF.
    """
    half = 0.5 / plant.carrier
    start, length = plant.conduction(vout, vea)
    middle = (start + length / 2 + half / 2) % half
    return round((SWEEP_HOLD - middle) / half) * half + middle


def sweep_level(folder, plant, vea, start, trim, rload=SWEEP_LOAD):
    """One level of the sweep in its own run: vout held at start until midway between two packets, then free."""
    hold = release_time(plant, start, vea)
    params = {"amp": plant.amp, "rload": rload, "vctl_start": trim, "levels": 1, "dwell": SWEEP_DWELL,
              "hold": hold}
    params.update({f"vea{k + 1}": value for k, value in enumerate(padded([vea]))})
    params.update({f"vout{k + 1}": value for k, value in enumerate(padded([start]))})
    run_folder = spice.prepare("benches/openloop.sp", Path(folder), params)
    spice.run(run_folder)
    table = read_table(run_folder / "openloop.dat", ("v(vout)", "v(xdut.vea)"))
    return settled_level(table, SWEEP_DWELL, hold)


def open_loop(folder, plant, levels, starts, trims, rload=SWEEP_LOAD):
    """The open-loop transistor sweep: vea held at each level in its own run, 10 nF on VOUT.

    Each level starts with vout at its balance and vctl at its trim, both from held points at the same vea. A point
    counts once the mean of its last SETTLE_PERIODS periods lies within SETTLED of vout (0.2 %, a twenty-fifth of
    the 5 % that the model must hold) of the mean of the periods before.
    """
    begin = children_cpu()
    results = parallel([partial(sweep_level, Path(folder) / f"level_{index + 1}", plant, vea, start, trim, rload)
                        for index, (vea, start, trim) in enumerate(zip(levels, starts, trims))])
    cpu = children_cpu() - begin
    say(f"open-loop sweep: {len(levels)} runs of {SWEEP_DWELL * 1e6:.1f} us of carrier, {cpu:.0f} s CPU")
    points = []
    for index, (held, vout, moved) in enumerate(results):
        say(f"point {index + 1}: vea {held:.4f} V, {rload:g} ohm, vout {vout:.4f} V (started at "
            f"{starts[index]:.4f} V, trim {trims[index]:.4f} V), {moved * 1e3:+.2f} mV from the "
            f"{SETTLE_PERIODS} periods before")
        if not abs(moved) < SETTLED * vout:
            raise spice.SimulationError(f"open-loop point {index + 1} has not settled: vout moved {moved * 1e3:+.2f} mV, "
                                        f"not under {SETTLED * vout * 1e3:.1f} mV")
        points.append((held, rload, vout))
    return points, cpu


def fitted_plant(folder, amp, sweep):
    """The plant at this corner, fitted to points held at 2.5 V, then to the settled sweep if asked.

    Without sweep, vout is held at 2.5 V at three vea levels: SHORT_ABOVE the skip threshold, where the packets
    are shortest, and where the guessed plant carries SWEEP_LOAD; these three points also fit the shortest
    conduction. With sweep, the levels are those that the
    guessed plant puts at LOOP_TARGETS on SWEEP_LOAD, each held SPREAD below and above its target. The pair's
    balance, and its settled trim taken to that balance, are where the sweep starts that level.
    """
    window_s = model.Rectifier(amp=amp, carrier=CARRIER, rs=1, d_on=0, d_off=0, d_window=0, t_min=0,
                               vbase=0, vtop=1).window(2.5)
    figures = block_figures(Path(folder) / "blocks", window_s)
    plant = plant_from(figures, amp)

    # Start the ramp trim TRIM_ABOVE over its settled value, as the whole-circuit benches do, so that the first
    # window pulses trim_dn and ends the logic's hold-off.
    vctl = need(figures, "sawtooth_trim", "vctl_v") + TRIM_ABOVE
    held, starts, trims = [], [], []
    if sweep:
        levels = sweep_levels(plant, LOOP_TARGETS, SWEEP_LOAD)
        begin = children_cpu()
        pairs = parallel([partial(held_pair, Path(folder) / f"held_{k + 1}", plant, vea, target, vctl)
                          for k, (vea, target) in enumerate(zip(levels, LOOP_TARGETS))])
        say(f"held pairs: {len(pairs)} runs of {3 * PAIR_PHASE * 1e6:.1f} us of carrier, "
            f"{children_cpu() - begin:.0f} s CPU")
        for low, high in pairs:
            held += [low, high]
            starts.append(balance(low, high, SWEEP_LOAD))
            trims.append(trim_at(low, high, starts[-1]) + TRIM_ABOVE)
    else:
        # two vea levels just above the skip threshold, where the packets are shortest, and one for SWEEP_LOAD
        levels = [plant.vbase + above for above in SHORT_ABOVE] + sweep_levels(plant, [2.5], SWEEP_LOAD)
        held = parallel([partial(held_point, Path(folder) / f"held_{k + 1}", plant, vea, 2.5, vctl)
                         for k, vea in enumerate(levels)])
    plant, _ = model.fit(plant, [point[:3] for point in held], RS_GUESS, shortest=not sweep)
    say(f"from the held points: Rs {plant.rs:.2f} ohm, turn-off {plant.d_off * 1e9:.2f} ns, shortest conduction "
        f"{plant.t_min * 1e9:.2f} ns")
    worst = None
    if sweep:
        points, _ = open_loop(folder, plant, levels, starts, trims)
        plant, worst = model.fit(plant, points, plant.rs)
        say(f"from the sweep: Rs {plant.rs:.2f} ohm, turn-off {plant.d_off * 1e9:.2f} ns")
        for vea, rload, vout in points:
            say(f"  vea {vea:.4f} V: transistors {vout:.4f} V, model {plant.vout_resistive(vea, rload):.4f} V")
    return plant, error_amp(figures), worst, figures


def loop(folder):
    plant, amp_model, worst, _ = fitted_plant(folder, AMP, sweep=True)
    freq = np.logspace(2, 8, 1200)
    heavy, regime_10m = model.loop_gain(plant, amp_model, 2.5, 10e-3, COUT, freq)
    pm_10m, fc_10m = model.phase_margin(freq, heavy)
    light, regime_40u = model.loop_gain(plant, amp_model, 2.5, 40e-6, COUT, freq)
    pm_40u, fc_40u = model.phase_margin(freq, light)
    say(f"smallest packet {plant.packet(2.5) * 1e12:.0f} pC; 10 mA served by {regime_10m}, crossover "
        f"{fc_10m / 1e3:.0f} kHz; 40 uA served by {regime_40u}, crossover {fc_40u / 1e3:.1f} kHz")
    (Path(folder) / "model.json").write_text(json.dumps({"plant": asdict(plant), "error_amp": asdict(amp_model)},
                                                        indent=1))
    np.savetxt(Path(folder) / "loop_gain.dat", np.column_stack([freq, np.abs(heavy), np.angle(heavy, deg=True),
               np.abs(light), np.angle(light, deg=True)]), header="freq mag_10m deg_10m mag_40u deg_40u")
    print("source = averaged model, fitted to this corner's transistor sweep and block benches")
    print(f"sweep_err_pct = {worst:.3f}")
    print(f"pm_40u_deg = {pm_40u:.2f}")
    print(f"pm_10m_deg = {pm_10m:.2f}")


def step_load(t, at=0.5e-6):
    """The load of the transistor step: 40 uA, then 10 mA after a 100 ns edge."""
    return 40e-6 + (10e-3 - 40e-6) * min(max((t - at) / 0.1e-6, 0.0), 1.0)


def model_step_run(folder, plant, amp_model, vea_start, stop):
    """The model's step from vout at its level and vea at vea_start, the transistors' vea before the step."""
    times, vouts, _ = model.simulate(plant, amp_model, COUT, step_load, stop, 2.5, vea_start)
    table = np.column_stack([times, vouts, [step_load(t) for t in times]])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "step.dat", table, header="time v(vout) i(vload)", comments="")
    return folder


def step(folder):
    plant, amp_model, _, figures = fitted_plant(folder, AMP, sweep=False)
    run_folder = spice.prepare("benches/step.sp", Path(folder) / "step", {"amp": AMP})
    _, cpu = spice.run(run_folder)
    say(f"transistor step: {cpu:.0f} s CPU")
    measured = loadstep.step(run_folder)

    # Run the model over the same span, from the vea at which the transistors stand in the carrier period before
    # the load edge. Their run opens on a burst that ends with vea below the skip threshold, which the model's start
    # at rest does not reproduce.
    table = read_table(run_folder / "step.dat", ("v(vout)", "i(vload)", "v(xdut.vea)"))
    stop = table["time"][-1]
    edge = loadstep.load_edge(table["time"], table["i(vload)"], rising=True)
    before = window(table, edge - 1 / CARRIER, edge)
    start = average(before["time"], before["v(xdut.vea)"])
    say(f"transistor step: vea {start:.4f} V in the carrier period before the step")
    predicted = loadstep.step(model_step_run(Path(folder) / "model_step", plant, amp_model, start, stop))
    for source, values in (("transistor step", measured), ("model step", predicted)):
        say(f"{source}: lowest point {values['undershoot_mv']:.2f} mV down, {values['lowest_us']:.2f} us after the "
            f"step, {values['recovered_mv']:.2f} mV back by the end")
    error = abs(predicted["undershoot_mv"] - measured["undershoot_mv"]) / measured["undershoot_mv"] * 100
    print("source = averaged model against this corner's transistor step")
    print(f"undershoot_err_pct = {error:.2f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "step"):
        print(__doc__)
        return 2
    _, _, folder = spice.signoff_files()
    begin, begin_cpu = time.time(), children_cpu()
    try:
        {"loop": loop, "step": step}[argv[1]](Path(folder))
    except (spice.SimulationError, WaveformError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    say(f"done in {time.time() - begin:.0f} s, {children_cpu() - begin_cpu:.0f} s of ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
