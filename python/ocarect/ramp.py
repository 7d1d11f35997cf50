"""Amplitude ramp of the line bench."""

import numpy as np

from .waveform import WaveformError

LEAST_STEP = 0.1  # V of amplitude; a smaller change is no ramp


def ramp_span(time, envelope):
    """(start, stop) of the ramp, the last point of the first hold and the first point of the last hold.

    The amplitude must hold its first value up to the ramp and its last value after it, within a thousandth of
    the step, and must stay between the two in between.
    """
    first, last = envelope[0], envelope[-1]
    step = last - first
    if abs(step) < LEAST_STEP:
        raise WaveformError(f"the amplitude goes from {first:.4f} to {last:.4f} V, so the record holds no ramp")
    tolerance = 1e-3 * abs(step)
    start = np.flatnonzero(np.abs(envelope - first) > tolerance)[0] - 1
    stop = np.flatnonzero(np.abs(envelope - last) > tolerance)[-1] + 1
    outside = (envelope[start:stop + 1] - first) / step
    if np.any(outside < -1e-3) or np.any(outside > 1 + 1e-3):
        raise WaveformError("the amplitude leaves the range between its first and last value during the ramp")
    return time[start], time[stop]


def excursion(time, vout, level, start, stop):
    """The deviation of vout from level that is largest in size from start to stop, with its sign."""
    between = (time >= start) & (time <= stop)
    if between.sum() < 3:
        raise WaveformError(f"fewer than three points from {start:g} to {stop:g} s")
    deviation = vout[between] - level
    return float(deviation[np.argmax(np.abs(deviation))])
