"""Figures of the whole-circuit benches, printed as name = value after each ngspice run."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, stress
from .waveform import WaveformError, average, read_table, window

# Error amplifier integrator, typical values: Thevenin resistance of the divider (17 x 8 / 25 units of 10 kohm),
# C2 of 57 um x 57 um cap_cmim and the divider ratio. Its corner spread only scales the drift correction.
DIVIDER_RTH = 54.4e3
INTEGRATOR_C2 = 4.87e-12
DIVIDER_RATIO = 8 / 25
INTEGRATOR_GAIN = DIVIDER_RTH * INTEGRATOR_C2 / DIVIDER_RATIO
LOGIC = 0.5  # share of VDD at which logic edges are taken


def cpu_seconds(log):
    found = re.findall(r"(?:Total|Transient) analysis time(?: \(seconds\))? = (\S+)", log.read_text(errors="replace")) if log.is_file() else []
    if not found:
        raise WaveformError(f"{log}: no analysis time, so the run did not finish")
    return float(found[-1])


def regulation(folder):
    table = read_table(folder / "reg.dat", ["v(vout)", "v(rfa)", "v(rfb)", "i(vpina)", "i(vpinb)", "v(vdd)", "i(vdd)",
                                            "i(vload)", "v(xdut.ca)", "v(xdut.cb)", "v(xdut.ga)", "v(xdut.gb)",
                                            "v(xdut.xea.vfb)", "v(xdut.xea.nint)"])
    level = LOGIC * float(np.median(table["v(vdd)"]))
    windows, conducting, by_window = measure.gating(table["time"], [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                                    [table["v(xdut.ga)"], table["v(xdut.gb)"]], level)
    if conducting == 0:
        raise WaveformError(f"no packet in the measuring window ({windows} half-cycles), so the loop was never seen to act")

    # Average over whole carrier periods, from the first to the last rise of ca, so that reactive pin power cancels.
    starts = measure.edges(table["time"], table["v(xdut.ca)"], level)
    if len(starts) < 3:
        raise WaveformError(f"{len(starts)} rises of ca in the window, too few to take whole carrier periods")
    table = window(table, starts[0], starts[-1])
    time, vout = table["time"], table["v(vout)"]
    pins = [(table["v(rfa)"], table["i(vpina)"]), (table["v(rfb)"], table["i(vpinb)"])]
    control = -table["i(vdd)"]
    ripple, drift = measure.ripple_and_drift(time, vout)
    return {
        "vout_v": average(time, vout),
        "eff_pct": measure.efficiency(time, pins, table["v(vdd)"], control, vout, table["i(vload)"]),
        "pctrl_uw": 1e6 * measure.supply_power(time, table["v(vdd)"], control),
        "ripple_mv": 1e3 * ripple,
        "drift_mv": 1e3 * drift,
        "conducting_pct": 100.0 * conducting / windows,
        "ended_by_window": by_window,
        "packets": conducting,
        "vout_settle_v": measure.equilibrium(time, vout, table["v(xdut.xea.vfb)"] - table["v(xdut.xea.nint)"], INTEGRATOR_GAIN),
    }


def step(folder):
    table = read_table(folder / "step.dat", ["v(vout)", "i(vload)"])
    time, load = table["time"], table["i(vload)"]
    edge = measure.edges(time, load, load.min() + 0.1 * (load.max() - load.min()))
    if len(edge) != 1:
        raise WaveformError(f"the load current has {len(edge)} rising edges, not one step")
    return {"undershoot_mv": 1e3 * measure.undershoot(time, table["v(vout)"], edge[0]),
            "settle_us": 1e6 * measure.settling_time(time, table["v(vout)"], edge[0], 25e-3)}


def line(folder):
    table = read_table(folder / "line.dat", ["v(vout)", "v(amp)"])
    time, amplitude = table["time"], table["v(amp)"]
    low = amplitude <= amplitude.min() + 1e-3
    start = time[low][-1] if low.any() else None
    if start is None or start < 1e-6 or amplitude[-1] - amplitude.min() < 0.3:
        raise WaveformError("the amplitude does not step up from a held low level")
    before = window(table, start - 1e-6, start)
    after = window(table, time[-1] - 1e-6, time[-1])
    return {"dvout_mv": 1e3 * abs(average(after["time"], after["v(vout)"]) - average(before["time"], before["v(vout)"]))}


def device_stress(folder):
    terminals = stress.devices((folder / "run.log").read_text(errors="replace"))
    volts, device, first, second = stress.worst_pair(terminals, stress.read_raw(folder / "stress.raw"))
    print(f"worst pair: {device} {first} {second}")
    return {"vpair_max_v": volts, "devices_checked": len(terminals)}


BENCHES = {"reg": regulation, "step": step, "line": line, "stress": device_stress}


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
