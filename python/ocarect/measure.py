"""Figures of the rectifier from its waveforms."""

import numpy as np

from .waveform import WaveformError, average


def power_balance(time, pins, vdd, idd, vout, iout):
    """(power in, power out) in W: in at the tank pins and from the control supply, out of the vout pin.

    pins is a list of (voltage, current into the pin) pairs and idd is positive into the circuit. iout is the
    current out of the vout pin, so what charges the output capacitor counts as output. The tank's own loss
    never enters, because only the currents at the pins are given.
    """
    power_in = sum(average(time, volts * amps) for volts, amps in pins) + average(time, vdd * idd)
    return power_in, average(time, vout * iout)


def efficiency(power_in, power_out):
    """Output power over input power, in percent."""
    if power_in <= 0:
        raise WaveformError(f"input power is {power_in:g} W, so no efficiency can be taken")
    return 100.0 * power_out / power_in


def supply_power(time, volts, amps):
    """Average power drawn from a supply, with amps positive into the circuit."""
    return average(time, volts * amps)


def undershoot(time, vout, step_time, level):
    """How far vout falls below level after the step, never less than zero."""
    after = time >= step_time
    if after.sum() < 3:
        raise WaveformError("the run ends at the step")
    return max(0.0, level - vout[after].min())


def settling_time(time, vout, step_time, level, band):
    """Time from the step until vout stays within band of level.

    A run still outside the band at its last point has not settled, so it fails.
    """
    after = time >= step_time
    outside = np.flatnonzero(np.abs(vout[after] - level) > band)
    if not len(outside):
        return 0.0
    if outside[-1] == after.sum() - 1:
        raise WaveformError(f"vout ends {1e3 * (vout[-1] - level):+.1f} mV from its level, outside the "
                            f"{1e3 * band:g} mV band, so it has not settled")
    return time[after][outside[-1] + 1] - step_time


def ripple_and_drift(time, vout):
    """Peak-to-peak ripple around the straight-line trend, and the trend's change over the window."""
    slope, offset = np.polyfit(time - time[0], vout, 1)
    residual = vout - (offset + slope * (time - time[0]))
    return residual.max() - residual.min(), slope * (time[-1] - time[0])


def level_and_drift(time, vout):
    """The time average of vout and the change of its straight-line trend over the span."""
    return average(time, vout), ripple_and_drift(time, vout)[1]


def equilibrium(time, vout, vcap, gain):
    """The vout at which the integrator would stop drifting.

    The integrator capacitor moves at (ratio vout - vfb) / (Rth C2), so the level is the window's mean vout
    less gain times the capacitor's slope, where gain = Rth C2 / ratio (seconds times volts per volt).
    """
    slope = np.polyfit(time - time[0], vcap, 1)[0]
    return average(time, vout) - gain * slope


def edges(time, wave, level, rising=True):
    """Times at which wave crosses level, by linear interpolation."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def half_cycles(time, windows, gates, level):
    """Every whole window of the recovered clocks in time order, as (start, conducted, ended by the window).

    windows and gates are the recovered clocks (ca, cb) and the gate commands (ga, gb), side by side.
    A half-cycle conducts when its gate rises inside the window, and is ended by the window when the
    gate is still high as the window closes.
    """
    found = []
    for clock, gate in zip(windows, gates):
        starts, stops = edges(time, clock, level), edges(time, clock, level, rising=False)
        gate_on, gate_off = edges(time, gate, level), edges(time, gate, level, rising=False)
        for start in starts:
            later = stops[stops > start]
            if not len(later):
                continue
            stop = later[0]
            conducted = bool(np.any((gate_on >= start) & (gate_on < stop)))
            ends = gate_off[gate_off > start]
            found.append((float(start), conducted, conducted and (not len(ends) or ends[0] >= stop)))
    if not found:
        raise WaveformError("no whole window of the recovered clock in the measured span")
    return sorted(found)


def skipped_after_first_packet(found):
    """Half-cycles skipped after the first one that conducted; zero when none conducted."""
    conducted = [flag for _, flag, _ in found]
    if True not in conducted:
        return 0
    return conducted[conducted.index(True):].count(False)


def trim_movement(time, vctl, instants, least=1e-3):
    """(spread, move, step) of the ramp trim sampled at the given instants.

    spread is the largest less the smallest sample, and move the mean of the last two samples less that of the
    first two, so that the dither between the two sides cancels. A step is the median jump between neighbouring
    samples of least or more, or zero for a trim that never jumps.
    """
    if len(instants) < 4:
        raise WaveformError(f"{len(instants)} window starts, too few to follow the ramp trim")
    values = np.interp(instants, time, vctl)
    jumps = np.abs(np.diff(values))
    jumps = jumps[jumps >= least]
    step = float(np.median(jumps)) if len(jumps) else 0.0
    return float(values.max() - values.min()), float(values[-2:].mean() - values[:2].mean()), step
