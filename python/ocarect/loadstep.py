"""Load step and release of the whole circuit"""

import numpy as np

from . import measure
from .waveform import WaveformError, average, read_table, window

CARRIER = 13.56e6
LOGIC = 0.5  # share of VDD at which logic edges are taken
DRIFT_LIMIT = 2e-3  # the level before an edge must move less than this over its span
STEP_BEFORE = 0.5e-6
RELEASE_BEFORE = 0.2e-6
STEP_TAIL = 0.2e-6  # the step's last span, whose mean must be back within STEP_BAND of the level before it
STEP_BAND = 25e-3
LAST_PART = 0.2  # a turning point in this last part of the record after the edge may not be one
STOP_RUN = 4  # skipped half-cycles in a row after which conduction counts as stopped
STRESS_AFTER = 2 / CARRIER
LIGHT = 40e-6
HEAVY = 10e-3
LOAD_TOLERANCE = 0.1e-3

RELEASE_COLUMNS = ["v(vout)", "i(vload)", "v(vdd)", "v(xdut.ca)", "v(xdut.cb)", "v(xdut.ga)", "v(xdut.gb)",
                   "v(xdut.vea)"]


def load_edge(time, load, rising):
    """Time at which the load current has gone a tenth of its way, for a load with exactly one such edge."""
    span = load.max() - load.min()
    if not span > 0:
        raise WaveformError("the load current never changes")
    level = load.min() + 0.1 * span if rising else load.max() - 0.1 * span
    found = measure.edges(time, load, level, rising)
    if len(found) != 1:
        raise WaveformError(f"the load current has {len(found)} {'rising' if rising else 'falling'} edges, "
                            f"not one")
    return found[0]


def level_before(table, edge, span, event):
    """Mean vout over span before the edge, whose straight-line trend must move by less than DRIFT_LIMIT."""
    if edge - span < table["time"][0]:
        raise WaveformError(f"the run must cover {1e6 * span:g} us before the {event}")
    part = window(table, edge - span, edge)
    level, drift = measure.level_and_drift(part["time"], part["v(vout)"])
    if abs(drift) >= DRIFT_LIMIT:
        raise WaveformError(f"unsettled: vout drifts {1e3 * drift:+.2f} mV in the {1e6 * span:g} us before the "
                            f"{event}, not under {1e3 * DRIFT_LIMIT:g} mV")
    return level


def period_means(time, wave, start):
    """(centre times, means) of wave over one carrier period, sliding from start to the end of the record."""
    period = 1 / CARRIER
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)])
    ends = time[time >= start + period]
    if len(ends) < 3:
        raise WaveformError(f"the record holds less than a carrier period after {1e6 * start:.3f} us")
    means = (integral[-len(ends):] - np.interp(ends - period, time, integral)) / period
    return ends - period / 2, means


def turning_point(time, wave, edge, highest, event):
    """(time after the edge, mean) of the lowest or highest one-period mean of wave after the edge.

    The carrier ripple is averaged out, so the point does not wander along a flat bottom. A point in the
    last LAST_PART of the record after the edge fails, since the wave may still be moving there.
    """
    centres, means = period_means(time, wave, edge)
    index = int(np.argmax(means) if highest else np.argmin(means))
    after = centres[index] - edge
    span = time[-1] - edge
    if after > (1 - LAST_PART) * span:
        raise WaveformError(f"the {'highest' if highest else 'lowest'} point comes {1e6 * after:.2f} us after the "
                            f"{event}, in the last {LAST_PART:.0%} of the {1e6 * span:.2f} us recorded after it, "
                            f"so vout may not have turned yet")
    return after, means[index]


def step(folder):
    """Undershoot at the lowest point after the step from 40 uA to 10 mA, and the settling time."""
    table = read_table(folder / "step.dat", ["v(vout)", "i(vload)"])
    time, vout = table["time"], table["v(vout)"]
    edge = load_edge(time, table["i(vload)"], rising=True)
    level = level_before(table, edge, STEP_BEFORE, "step")
    if time[-1] - STEP_TAIL < edge:
        raise WaveformError(f"the run must cover {1e6 * STEP_TAIL:g} us after the step")

    # Find the lowest point first, so that a record cut short fails before any figure is taken
    lowest_after, _ = turning_point(time, vout, edge, highest=False, event="step")
    bottom = float(vout[time >= edge].min())

    # Check the recovery over the record's last span
    tail = window(table, time[-1] - STEP_TAIL, time[-1])
    end = average(tail["time"], tail["v(vout)"])
    if abs(end - level) > STEP_BAND:
        raise WaveformError(f"vout has not recovered: its mean over the last {1e6 * STEP_TAIL:g} us lies "
                            f"{1e3 * abs(end - level):.1f} mV {'above' if end > level else 'below'} its level "
                            f"before the step, {level:.4f} V, more than {1e3 * STEP_BAND:g} mV")
    return {"undershoot_mv": 1e3 * measure.undershoot(time, vout, edge, level),
            "lowest_us": 1e6 * lowest_after,
            "recovered_mv": 1e3 * (end - bottom),
            "settle_us": 1e6 * measure.settling_time(time, vout, edge, level, STEP_BAND)}


def release(folder):
    """Overshoot after the release from 10 mA to 40 uA, vea's lowest value and the first packet after the stop.

    vea keeps falling long after conduction stops, so its lowest value is usually the record's last, which
    vea_low_us shows. Conduction counts as stopped at the first of STOP_RUN skipped half-cycles in a row after
    the release. When no half-cycle conducts after that in the record, no_packet_for_us gives the time from the
    release to the last whole window, which bounds the first packet from below.
    """
    table = read_table(folder / "release.dat", RELEASE_COLUMNS)
    time, vout = table["time"], table["v(vout)"]
    edge = load_edge(time, table["i(vload)"], rising=False)
    level = level_before(table, edge, RELEASE_BEFORE, "release")
    peak_after, _ = turning_point(time, vout, edge, highest=True, event="release")
    after = time >= edge
    peak = float(vout[after].max())

    # List the half-cycles and find where conduction stops
    logic = LOGIC * float(np.median(table["v(vdd)"]))
    found = measure.half_cycles(time, [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                [table["v(xdut.ga)"], table["v(xdut.gb)"]], logic)
    starts = np.array([start for start, _, _ in found])
    conducting = np.array([conducted for _, conducted, _ in found])
    if not conducting[starts < edge].any():
        raise WaveformError("no half-cycle conducts before the release, so the run does not start at 10 mA")
    later = np.flatnonzero(starts >= edge)
    stop = next((index for index in later
                 if index + STOP_RUN <= len(starts) and not conducting[index:index + STOP_RUN].any()), None)
    if stop is None:
        raise WaveformError(f"conduction has not stopped: the record holds no {STOP_RUN} skipped half-cycles in a "
                            f"row after the release")
    vea = table["v(xdut.vea)"][after]
    figures = {"overshoot_mv": 1e3 * (peak - level), "vout_peak_v": peak, "peak_us": 1e6 * peak_after,
               "vea_low_v": float(vea.min()), "vea_low_us": 1e6 * (time[after][np.argmin(vea)] - edge),
               "stopped_us": 1e6 * (starts[stop] - edge)}

    # Take the first packet after the stop, or bound it by the last whole window
    packets = np.flatnonzero(conducting[stop:])
    if len(packets):
        figures["first_packet_us"] = 1e6 * (starts[stop + packets[0]] - edge)
    else:
        print(f"release: no half-cycle conducts after the stop, in the {len(starts) - stop} windows up to "
              f"{1e6 * (starts[-1] - edge):.2f} us after the release")
        figures["no_packet_for_us"] = 1e6 * (starts[-1] - edge)
    return figures


def stress_edge(table):
    """(start, end) of the load edge in a stress window, which must hold all of it and STRESS_AFTER after it."""
    time = table["time"]
    load = next((table[name] for name in ("i(vload)", "vload#branch") if name in table), None)
    if load is None:
        raise WaveformError("the stress window holds no load current")
    ends = sorted([load[0], load[-1]])
    if abs(ends[0] - LIGHT) > LOAD_TOLERANCE or abs(ends[1] - HEAVY) > LOAD_TOLERANCE:
        raise WaveformError(f"the load current goes from {1e3 * load[0]:.3f} to {1e3 * load[-1]:.3f} mA in the "
                            f"stress window, not between {1e3 * LIGHT:g} and {1e3 * HEAVY:g} mA")
    rising = load[-1] > load[0]
    levels = [LIGHT + fraction * (HEAVY - LIGHT) for fraction in ((0.1, 0.9) if rising else (0.9, 0.1))]
    crossings = [measure.edges(time, load, level, rising) for level in levels]
    if any(len(found) != 1 for found in crossings):
        raise WaveformError("the stress window does not hold exactly one load edge")
    start, end = crossings[0][0], crossings[1][0]
    if time[-1] - end < STRESS_AFTER:
        raise WaveformError(f"the stress window ends {1e9 * (time[-1] - end):.1f} ns after the load edge, less "
                            f"than {1e9 * STRESS_AFTER:.1f} ns")
    return start, end
