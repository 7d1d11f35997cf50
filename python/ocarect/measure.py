"""Figures of the rectifier from its waveforms."""

import numpy as np

from .waveform import WaveformError, average


def efficiency(time, pins, vdd, idd, vout, iload):
    """Output power over the power taken in at the tank pins plus the control supply, in percent.

    pins is a list of (voltage, current into the pin) pairs. The tank's own loss never enters,
    because only the currents at the pins are given.
    """
    power_in = sum(average(time, volts * amps) for volts, amps in pins) + average(time, vdd * idd)
    power_out = average(time, vout * iload)
    if power_in <= 0:
        raise WaveformError(f"input power is {power_in:g} W, so no efficiency can be taken")
    return 100.0 * power_out / power_in


def supply_power(time, volts, amps):
    """Average power drawn from a supply, with amps positive into the circuit."""
    return average(time, volts * amps)


def undershoot(time, vout, step_time, before=0.2e-6):
    """How far vout falls after the step below its mean over the last three carrier periods before it.

    The window is short because a light-load interval that starts below its level is still rising earlier on.
    """
    ahead = (time >= step_time - before) & (time < step_time)
    after = time >= step_time
    if ahead.sum() < 3 or after.sum() < 3:
        raise WaveformError("the run does not cover both sides of the step")
    level = average(time[ahead], vout[ahead])
    return max(0.0, level - vout[after].min())


def settling_time(time, vout, step_time, band, tail=1e-6):
    """Time from the step until vout stays within band of its final value (the mean of the last tail).

    A run whose last tail still moves by more than a quarter of the band against the tail before it has not
    settled, so it has no final value and fails.
    """
    last = time >= time[-1] - tail
    before = (time >= time[-1] - 2 * tail) & ~last
    if time[-1] - step_time <= 2 * tail or last.sum() < 3 or before.sum() < 3:
        raise WaveformError("the run ends too soon after the step to find a final value")
    final = average(time[last], vout[last])
    if abs(final - average(time[before], vout[before])) > band / 4:
        raise WaveformError(f"vout still moves by {1e3 * abs(final - average(time[before], vout[before])):.1f} mV "
                            "in the last tail of the run, so it has not settled")
    after = time >= step_time
    outside = np.abs(vout[after] - final) > band
    if not outside.any():
        return 0.0
    index = np.flatnonzero(outside)[-1]
    times = time[after]
    return times[min(index + 1, len(times) - 1)] - step_time


def ripple_and_drift(time, vout):
    """Peak-to-peak ripple around the straight-line trend, and the trend's change over the window."""
    slope, offset = np.polyfit(time - time[0], vout, 1)
    residual = vout - (offset + slope * (time - time[0]))
    return residual.max() - residual.min(), slope * (time[-1] - time[0])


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


def gating(time, windows, gates, level):
    """Count the half-cycles: (windows, conducting, ended by the window's own end).

    windows and gates are the recovered clocks (ca, cb) and the gate commands (ga, gb), side by side.
    A half-cycle conducts when its gate rises inside the window, and is ended by the window when the
    gate is still high as the window closes.
    """
    total = conducting = by_window = 0
    for clock, gate in zip(windows, gates):
        starts, stops = edges(time, clock, level), edges(time, clock, level, rising=False)
        gate_on, gate_off = edges(time, gate, level), edges(time, gate, level, rising=False)
        for start in starts:
            later = stops[stops > start]
            if not len(later):
                continue
            stop = later[0]
            total += 1
            if np.any((gate_on >= start) & (gate_on < stop)):
                conducting += 1
                ends = gate_off[gate_off > start]
                if not len(ends) or ends[0] >= stop:
                    by_window += 1
    if total == 0:
        raise WaveformError("no whole window of the recovered clock in the measured span")
    return total, conducting, by_window
