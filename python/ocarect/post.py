"""Figures of the whole-circuit benches, printed as name = value after each ngspice run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loadstep, measure, stress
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


def cpu_seconds(log):
    found = re.findall(r"(?:Total|Transient) analysis time(?: \(seconds\))? = (\S+)", log.read_text(errors="replace")) if log.is_file() else []
    if not found:
        raise WaveformError(f"{log}: no analysis time, so the run did not finish")
    return float(found[-1])


REGULATION_COLUMNS = ["v(vout)", "v(rfa)", "v(rfb)", "i(vpina)", "i(vpinb)", "v(vdd)", "i(vdd)", "i(vpout)",
                      "v(xdut.ca)", "v(xdut.cb)", "v(xdut.ga)", "v(xdut.gb)", "v(xdut.xea.vfb)", "v(xdut.xea.nint)",
                      "v(xdut.vea)", "v(xdut.vbase)"]


def regulation(folder, name="reg.dat"):
    figures, table = regulation_figures(read_table(folder / name, REGULATION_COLUMNS))
    check_regulating(table["v(xdut.vea)"] - table["v(xdut.vbase)"], figures)
    return figures


def regulation_figures(table):
    """(figures, the table cut to whole carrier periods) of a closed-loop run, before the settling checks."""
    level = LOGIC * float(np.median(table["v(vdd)"]))
    windows, conducting, by_window = measure.gating(table["time"], [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                                    [table["v(xdut.ga)"], table["v(xdut.gb)"]], level)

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
    figures = {
        "vout_v": average(time, vout),
        "eff_pct": measure.efficiency(power_in, power_out),
        "loss_mw": 1e3 * (power_in - power_out),
        "pctrl_uw": 1e6 * measure.supply_power(time, table["v(vdd)"], control),
        "ripple_mv": 1e3 * ripple,
        "drift_mv": 1e3 * drift,
        "conducting_pct": 100.0 * conducting / windows,
        "ended_by_window": by_window,
        "packets": conducting,
        "vout_settle_v": measure.equilibrium(time, vout, table["v(xdut.xea.vfb)"] - table["v(xdut.xea.nint)"], INTEGRATOR_GAIN),
    }
    return figures, table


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
    return problems


def apart(offset):
    """'12.3 mV above' or '12.3 mV below', for an offset in volts."""
    return f"{1e3 * abs(offset):.1f} mV {'above' if offset > 0 else 'below'}"


def line(folder):
    """Change of the settled vout from 3.0 to 3.4 V amplitude, each level from a run that must pass reg's checks."""
    levels = {}
    for amplitude in ("low", "high"):
        try:
            levels[amplitude] = regulation(folder, f"line_{amplitude}.dat")["vout_v"]
        except WaveformError as error:
            raise WaveformError(f"at the {amplitude} amplitude: {error}") from None
    return {"dvout_mv": 1e3 * abs(levels["high"] - levels["low"]),
            "vout_low_v": levels["low"], "vout_high_v": levels["high"]}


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


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m ocarect.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
        figures["cpu_s"] = cpu_seconds(folder / "run.log")
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
