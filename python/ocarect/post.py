"""Figures of the whole-circuit benches, printed as name = value after each ngspice run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loadstep, measure, ramp, stress
from .waveform import WaveformError, average, read_table, window

# Error amplifier integrator, typical values: Thevenin resistance of the divider (17 x 8 / 25 units of 10 kohm),
# C2 of 57 um x 57 um cap_cmim and the divider ratio. Its corner spread only scales the drift correction.
DIVIDER_RTH = 54.4e3
INTEGRATOR_C2 = 4.87e-12
DIVIDER_RATIO = 8 / 25
INTEGRATOR_GAIN = DIVIDER_RTH * INTEGRATOR_C2 / DIVIDER_RATIO
LOGIC = 0.5  # share of VDD at which logic edges are taken

# Settling: a level is taken only when its straight-line trend moves less than DRIFT_LIMIT over its window, and
# reg's mean vout must lie within SETTLE_BAND of the level at which the integrator stops drifting.
DRIFT_LIMIT = 2e-3
SETTLE_BAND = 3e-3
VEA_REACH = 20e-3  # vea must come this close to vbase, from below, at least once in the window

# A load of HEAVY or more must be delivered: the mean current out of the vout pin within CURRENT_BAND of the load,
# or within one packet over the window where the load is served by skipping. A lighter window must hold packets and
# skipped half-cycles after them. vea must stay HEADROOM below its clamp, and the ramp trim, sampled at the start of
# every window, must move by no more than TRIM_STEPS of its own steps from the window's start to its end.
HEAVY = 1e-3
CURRENT_BAND = 1e-3
HEADROOM = 20e-3
TRIM_STEPS = 2
LINE_AFTER = 0.45e-6  # the level after the ramp is the mean over the record's last span, as long as reg's window


def cpu_seconds(log):
    """CPU time of a run: the sum of its transient analyses (a first run and the run measured), or its total."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    transients = re.findall(r"Transient analysis time(?: \(seconds\))? = (\S+)", text)
    if transients:
        return sum(float(value) for value in transients)
    found = re.findall(r"Total analysis time(?: \(seconds\))? = (\S+)", text)
    if not found:
        raise WaveformError(f"{log}: no analysis time, so the run did not finish")
    return float(found[-1])


REGULATION_COLUMNS = ["v(vout)", "v(rfa)", "v(rfb)", "i(vpina)", "i(vpinb)", "v(vdd)", "i(vdd)", "i(vload)", "i(vpout)",
                      "v(xdut.ca)", "v(xdut.cb)", "v(xdut.ga)", "v(xdut.gb)", "v(xdut.xea.vfb)", "v(xdut.xea.nint)",
                      "v(xdut.vea)", "v(xdut.vbase)", "v(xdut.xsaw.vctl)", "v(xdut.xea.ncl)"]


LINE_COLUMNS = REGULATION_COLUMNS + ["v(envelope)"]


def regulation(folder, name="reg.dat"):
    figures, table = regulation_figures(read_table(folder / name, REGULATION_COLUMNS))
    check_regulating(table["v(xdut.vea)"] - table["v(xdut.vbase)"], figures)
    if figures["iload_ma"] < 1e3 * HEAVY:
        light_load_loss(figures, table)
    return figures


def regulation_figures(table):
    """(figures, the table cut to whole carrier periods) of a closed-loop run, before the settling checks."""
    level = LOGIC * float(np.median(table["v(vdd)"]))
    found = measure.half_cycles(table["time"], [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                [table["v(xdut.ga)"], table["v(xdut.gb)"]], level)
    windows = len(found)
    conducting = sum(conducted for _, conducted, _ in found)
    by_window = sum(ended for _, _, ended in found)

    # Average over whole carrier periods, from the first to the last rise of ca, so that reactive pin power cancels.
    starts = measure.edges(table["time"], table["v(xdut.ca)"], level)
    if len(starts) < 3:
        raise WaveformError(f"{len(starts)} rises of ca in the window, too few to take whole carrier periods")
    table = window(table, starts[0], starts[-1])
    time, vout = table["time"], table["v(vout)"]
    pins = [(table["v(rfa)"], table["i(vpina)"]), (table["v(rfb)"], table["i(vpinb)"])]
    control = -table["i(vdd)"]
    power_in, power_out = measure.power_balance(time, pins, table["v(vdd)"], control, vout, table["i(vpout)"])
    ripple, drift = measure.ripple_and_drift(time, vout)
    iout = average(time, table["i(vpout)"])
    inside = [start for start, _, _ in found if starts[0] <= start <= starts[-1]]
    packets_inside = sum(conducted for start, conducted, _ in found if starts[0] <= start < starts[-1])
    figures = {
        "vout_v": average(time, vout),
        "eff_pct": measure.efficiency(power_in, power_out),
        "loss_mw": 1e3 * (power_in - power_out),
        "loss_window_mw": 1e3 * (power_in - power_out),
        "pctrl_uw": 1e6 * measure.supply_power(time, table["v(vdd)"], control),
        "ripple_mv": 1e3 * ripple,
        "drift_mv": 1e3 * drift,
        "conducting_pct": 100.0 * conducting / windows,
        "ended_by_window": by_window,
        "packets": conducting,
        "skipped": windows - conducting,
        "skipped_after_burst": measure.skipped_after_first_packet(found),
        "vout_settle_v": measure.equilibrium(time, vout, table["v(xdut.xea.vfb)"] - table["v(xdut.xea.nint)"], INTEGRATOR_GAIN),
        "iload_ma": 1e3 * average(time, table["i(vload)"]),
        "excess_ma": 1e3 * (iout - average(time, table["i(vload)"])),
        "packet_ma": 1e3 * iout / packets_inside if packets_inside else 0.0,
        "vea_headroom_mv": 1e3 * float(np.min(table["v(xdut.xea.ncl)"] - table["v(xdut.vea)"])),
    }
    spread, move, step = measure.trim_movement(time, table["v(xdut.xsaw.vctl)"], inside)
    figures["vctl_spread_mv"] = 1e3 * spread
    figures["vctl_move_mv"] = 1e3 * move
    figures["vctl_steps"] = abs(move) / step if step else 0.0
    return figures, table


def light_load_loss(figures, table):
    """Scale a light-load window's loss to the packet rate of its load.

    The window opens on a burst that delivers many times the load, so its own loss (loss_window_mw) overstates the
    loss at that load. The loss of the whole carrier periods in which no half-cycle conducts is the static part; the
    rest is carried by the packets and scales with the charge that they deliver, so at the load it is that rest
    times iload / iout.
    """
    time = table["time"]
    level = LOGIC * float(np.median(table["v(vdd)"]))
    found = measure.half_cycles(time, [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                [table["v(xdut.ga)"], table["v(xdut.gb)"]], level)
    conducted = [start for start, flag, _ in found if flag]
    starts = measure.edges(time, table["v(xdut.ca)"], level)
    iout = average(time, table["i(vpout)"])
    loss = 1e-3 * figures["loss_window_mw"]
    lost = table["v(rfa)"] * table["i(vpina)"] + table["v(rfb)"] * table["i(vpinb)"] - table["v(vdd)"] * table["i(vdd)"]
    lost = lost - table["v(vout)"] * table["i(vpout)"]
    energy = span = 0.0
    for first, last in zip(starts[:-1], starts[1:]):
        if any(first <= start < last for start in conducted):
            continue
        keep = (time >= first) & (time <= last)
        if keep.sum() < 3:
            continue
        energy += np.trapezoid(lost[keep], time[keep])
        span += time[keep][-1] - time[keep][0]
    if span <= 0:
        raise WaveformError("no whole carrier period without a packet, so the static loss of the light load is unknown")
    static = energy / span
    load = 1e-3 * figures["iload_ma"]
    share = min(1.0, load / iout) if iout > 0 else 1.0
    figures["loss_static_mw"] = 1e3 * static
    figures["loss_mw"] = 1e3 * (static + (loss - static) * share)


def curve(folder):
    """reg's figures at any load, with the mean current out of the vout pin and the mean vea.

    A window that misses reg's settling test is reported with settled = 0 and its reasons, so that a curve keeps
    the point; vea on its bottom rail still fails.
    """
    figures, table = regulation_figures(read_table(folder / "curve.dat", REGULATION_COLUMNS))
    check_off_rail(table["v(xdut.vea)"] - table["v(xdut.vbase)"])
    time = table["time"]
    figures["iout_ma"] = 1e3 * average(time, table["i(vpout)"])
    figures["vea_v"] = average(time, table["v(xdut.vea)"])
    problems = settling_problems(figures)
    for problem in problems:
        print(f"unsettled: {problem}")
    figures["settled"] = int(not problems)
    return figures


def check_regulating(vea_over_base, figures):
    """Fail a window in which the loop is not seen to regulate: vea on its bottom rail, or the loop not settled.

    At light load vea dithers at the ramp base and the window may hold no packet; vea that never comes within
    VEA_REACH of the base from below is on its rail.
    """
    check_off_rail(vea_over_base)
    problems = settling_problems(figures)
    if problems:
        raise WaveformError("unsettled: " + "; ".join(problems))


def check_off_rail(vea_over_base):
    closest = float(np.max(vea_over_base))
    if closest < -VEA_REACH:
        raise WaveformError(f"vea stays at least {-1e3 * closest:.1f} mV below vbase (it must come within "
                            f"{1e3 * VEA_REACH:g} mV), so it is on its bottom rail and the loop is not regulating")


def settling_problems(figures):
    """What keeps a window from counting as settled, as a list of sentences; empty when it is settled."""
    problems = []
    offset = figures["vout_v"] - figures["vout_settle_v"]
    if abs(offset) > SETTLE_BAND:
        problems.append(f"vout_v = {figures['vout_v']:.4f} V lies {apart(offset)} vout_settle_v = "
                        f"{figures['vout_settle_v']:.4f} V, more than {1e3 * SETTLE_BAND:g} mV")
    if abs(figures["drift_mv"]) >= 1e3 * DRIFT_LIMIT:
        problems.append(f"drift_mv = {figures['drift_mv']:+.2f}, not under {1e3 * DRIFT_LIMIT:g} mV")
    if figures["iload_ma"] >= 1e3 * HEAVY:
        band = 1e3 * CURRENT_BAND
        if figures["skipped"] and figures["packets"]:
            band = max(band, figures["packet_ma"])
        if abs(figures["excess_ma"]) > band:
            problems.append(f"excess_ma = {figures['excess_ma']:+.2f}: the vout pin delivers {apart_ma(figures)} "
                            f"the load, more than {band:.2f} mA")
    elif not figures["packets"]:
        problems.append("the window holds no packet, so the skip regime never ran")
    elif not figures["skipped_after_burst"]:
        problems.append("no half-cycle was skipped after the first packet, so the loop never ended the burst")
    if figures["vea_headroom_mv"] < 1e3 * HEADROOM:
        problems.append(f"vea_headroom_mv = {figures['vea_headroom_mv']:.1f}: vea comes within "
                        f"{1e3 * HEADROOM:g} mV of its clamp")
    if figures["vctl_steps"] > TRIM_STEPS:
        problems.append(f"vctl_steps = {figures['vctl_steps']:.1f}: the ramp trim moves "
                        f"{figures['vctl_move_mv']:+.1f} mV over the window, more than {TRIM_STEPS} of its steps")
    return problems


def apart_ma(figures):
    """'1.23 mA more than' or '1.23 mA less than', from the excess current."""
    return f"{abs(figures['excess_ma']):.2f} mA {'more than' if figures['excess_ma'] > 0 else 'less than'}"


def apart(offset):
    """'12.3 mV above' or '12.3 mV below', for an offset in volts."""
    return f"{1e3 * abs(offset):.1f} mV {'above' if offset > 0 else 'below'}"


def line(folder):
    """Settled vout before and after the amplitude ramp, and its largest excursion from the level before in between.

    The level before is taken from the record's start to the ramp, and the level after over the record's last
    LINE_AFTER. Both windows must pass reg's checks.
    """
    table = read_table(folder / "line.dat", LINE_COLUMNS)
    time = table["time"]
    start, stop = ramp.ramp_span(time, table["v(envelope)"])
    after = time[-1] - LINE_AFTER
    if after < stop:
        raise WaveformError(f"the run ends {1e6 * (time[-1] - stop):.3f} us after the ramp, so it cannot hold the "
                            f"{1e6 * LINE_AFTER:g} us over which the level after is taken")
    levels = {}
    for name, first, last in (("before", time[0], start), ("after", after, time[-1])):
        try:
            figures, part = regulation_figures(window(table, first, last))
            check_regulating(part["v(xdut.vea)"] - part["v(xdut.vbase)"], figures)
        except WaveformError as error:
            raise WaveformError(f"{name} the ramp: {error}") from None
        levels[name] = figures["vout_v"]
    swing = ramp.excursion(time, table["v(vout)"], levels["before"], start, after)
    return {"vout_low_v": levels["before"], "vout_high_v": levels["after"],
            "dvout_mv": 1e3 * abs(levels["after"] - levels["before"]), "excursion_mv": 1e3 * abs(swing)}


def device_stress(folder):
    terminals = stress.devices((folder / "run.log").read_text(errors="replace"))
    voltages = stress.read_raw(folder / "stress.raw")
    start, end = loadstep.stress_edge(voltages)
    print(f"load edge from {1e6 * start:.3f} to {1e6 * end:.3f} us, window {1e6 * voltages['time'][0]:.3f} to "
          f"{1e6 * voltages['time'][-1]:.3f} us")
    volts, device, first, second = stress.worst_pair(terminals, voltages)
    print(f"worst pair: {device} {first} {second}")
    return {"vpair_max_v": volts, "devices_checked": len(terminals)}


BENCHES = {"reg": regulation, "curve": curve, "step": loadstep.step, "release": loadstep.release, "line": line,
           "stress": device_stress}


def main(argv, benches=BENCHES, module="ocarect.post"):
    """Run one bench's measurement on $SIGNOFF_DIR and print its figures; 1 when it fails, 2 on a wrong call."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python -m {module} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[argv[0]](folder)
        figures["cpu_s"] = cpu_seconds(folder / "run.log")
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
