"""Datasheet plots"""

import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from ocarect import runs  # noqa: E402
from ocarect.waveform import WaveformError, read_table  # noqa: E402

BUILD = Path("build/curves")
DOC = Path("doc")
AMPLITUDES = [3.0, 3.3, 3.4]
LOADS = [40e-6, 0.3e-3, 1e-3, 3e-3, 10e-3]
COLOURS = {3.0: "tab:blue", 3.3: "tab:orange", 3.4: "tab:green"}
SIZE = (6, 4)  # inches at 100 dpi, 600 x 400 px
DPI = 100


class MissingRun(Exception):
    """An input run that is not in build/curves."""


def curve_folder(amplitude, load):
    label = f"{load * 1e3:g}m" if load >= 1e-3 else f"{load * 1e6:g}u"
    return BUILD / f"curve_{amplitude:.1f}_{label}".replace(".", "v", 1)


def read_point(amplitude, load):
    """Figures of one curve point, with its caption; a point without figures is a missing run."""
    out = curve_folder(amplitude, load)
    try:
        point = runs.point_folder(out, "curve")
        values, problems = runs.figures(point / "post.log")
        if "settled" not in values:
            raise WaveformError("; ".join(problems) or "no figures")
        return values, runs.caption(out, "curve")
    except WaveformError as error:
        raise MissingRun(f"{out}: {error}; run `make curves`") from None


def read_curves():
    return {(amplitude, load): read_point(amplitude, load) for amplitude in AMPLITUDES for load in LOADS}


def read_step(name="step_3v0", bench="step"):
    """(time, vout, load current, caption) of a transistor-level load step."""
    out = BUILD / name
    try:
        point = runs.point_folder(out, bench)
        table = read_table(point / "step.dat", ["v(vout)", "i(vload)"])
        return table["time"], table["v(vout)"], table["i(vload)"], runs.caption(out, bench)
    except WaveformError as error:
        raise MissingRun(f"{out}: {error}; run `make step`") from None


def checked(name, *arrays):
    """The arrays as float arrays of one length, all finite; the first is the axis and must rise."""
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 2:
        raise ValueError(f"{name}: the arrays must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays) or np.any(np.diff(arrays[0]) <= 0):
        raise ValueError(f"{name}: a value is not finite, or the axis does not rise")
    return arrays


def plain_log_axis(axes, prefixes=False):
    """A log axis labelled 0.1, 1, 10, or with prefixes 1k, 10k, 1M."""
    def label(value, _):
        if not prefixes:
            return f"{value:g}"
        for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
            if value >= scale:
                return f"{value / scale:g}{prefix}"
        return f"{value:g}"

    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(FuncFormatter(label))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")


def efficiency_bound(values, load):
    """Upper bound of the efficiency at a load whose window holds no packet: packets only add to its loss."""
    power = values["vout_v"] * load
    return 100 * power / (power + 1e-3 * values["loss_mw"])


def plot_efficiency(points, path):
    """Efficiency against the current out of the vout pin, which each window's efficiency is taken at.

    A window without a packet measures only the loss that flows without conduction, so it gives an upper bound at
    its load, drawn as a triangle. Returns the captions of those bounds.
    """
    figure, axes = plt.subplots(figsize=SIZE)
    bounds = []
    for amplitude in AMPLITUDES:
        colour = COLOURS[amplitude]
        mine = [(load, values) for (amp, load), (values, _) in sorted(points.items()) if amp == amplitude]
        measured = [(values["iout_ma"], values["eff_pct"], values["settled"]) for _, values in mine
                    if values["packets"] > 0]
        bounded = [(1e3 * load, efficiency_bound(values, load)) for load, values in mine if values["packets"] == 0]
        bounds += [f"{amplitude:.1f} V {load:g} mA: at most {bound:.1f} %" for load, bound in bounded]
        if measured:
            current, efficiency, settled = map(np.array, zip(*measured))
            axes.plot(current, efficiency, "-", color=colour, label=f"{amplitude:.1f} V")
            axes.plot(current[settled > 0], efficiency[settled > 0], "o", color=colour)
            axes.plot(current[settled == 0], efficiency[settled == 0], "o", color=colour, markerfacecolor="white")
        if bounded:
            axes.plot(*zip(*bounded), "v", color=colour)
    axes.plot([], [], "v", color="gray", label="bound, no packet")
    plain_log_axis(axes)
    axes.set_xlabel("Current out of VOUT (mA)")
    axes.set_ylabel("Efficiency (%)")
    axes.set_ylim(0, 100)
    axes.set_title("Efficiency, tt, extracted power stage")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="Amplitude", loc="upper left")
    save(figure, path)
    return bounds


def plot_vout(points, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for amplitude in AMPLITUDES:
        chosen = [(load * 1e3, 1e3 * (values["vout_v"] - 2.5), values["settled"]) for (amp, load), (values, _) in
                  sorted(points.items()) if amp == amplitude]
        load, vout, settled = map(np.array, zip(*chosen))
        colour = COLOURS[amplitude]
        axes.plot(load, vout, "-", color=colour, label=f"{amplitude:.1f} V")
        axes.plot(load[settled > 0], vout[settled > 0], "o", color=colour)
        axes.plot(load[settled == 0], vout[settled == 0], "o", color=colour, markerfacecolor="white")
    plain_log_axis(axes)
    axes.set_xlabel("Load (mA)")
    axes.set_ylabel("VOUT less 2.5 V, window mean (mV)")
    axes.set_title("Output voltage, tt, extracted power stage")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="Amplitude")
    save(figure, path)


def plot_step(time, vout, load, path, model=None, longer=None):
    """VOUT and the load current through the load step.

    model is (time, vout) of a model to overlay, and longer (time, vout, load) of the same step run on further.
    """
    time, vout, load = checked("transistor step", time, vout, load)
    if model is not None:
        model_time, model_vout = checked("model step", *model)
    if longer is not None:
        longer_time, longer_vout, longer_load = checked("longer step", *longer)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 1])
    if longer is not None:
        top.plot(1e6 * longer_time, 1e3 * (longer_vout - 2.5), color="tab:gray", label="run on to 4 us")
        bottom.plot(1e6 * longer_time, 1e3 * longer_load, color="tab:gray")
    top.plot(1e6 * time, 1e3 * (vout - 2.5), color="tab:blue", label="transistors")
    if model is not None:
        top.plot(1e6 * model_time, 1e3 * (model_vout - 2.5), "--", color="tab:red", label="model")
    if model is not None or longer is not None:
        top.legend()
    top.set_ylabel("VOUT less 2.5 V (mV)")
    top.grid(True, alpha=0.3)
    top.set_title("Load step 40 uA to 10 mA, 3.0 V, tt, extracted power stage")
    bottom.plot(1e6 * time, 1e3 * load, color="tab:blue")
    bottom.set_ylabel("Load (mA)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, alpha=0.3)
    save(figure, path)


def plot_step_overlay(time, vout, load, model_time, model_vout, path):
    """The model's step response over the transistor one, both from the same load step."""
    plot_step(time, vout, load, path, model=(model_time, model_vout))


def plot_loop_gain(responses, path):
    """Loop gain magnitude and phase; responses maps a label (40 uA, 10 mA) to (frequency Hz, dB, degrees)."""
    if not responses:
        raise ValueError("loop gain: no response to plot")
    responses = {label: checked(f"loop gain at {label}", *response) for label, response in responses.items()}
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, (frequency, magnitude, phase) in responses.items():
        top.plot(frequency, magnitude, label=label)
        bottom.plot(frequency, phase, label=label)
    top.axhline(0, color="black", linewidth=0.8)
    plain_log_axis(top, prefixes=True)
    top.set_ylabel("Magnitude (dB)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(title="Load")
    top.set_title("Loop gain")
    bottom.axhline(-180, color="black", linewidth=0.8)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, path)


def main():
    os.chdir(ROOT)
    try:
        points = read_curves()
        step = read_step()
        longer = read_step("step_long_3v0", "step_long")
    except MissingRun as error:
        print(f"plots: missing input run {error}")
        return 1

    print("plots: curves from")
    for (amplitude, load), (values, caption) in sorted(points.items()):
        state = "" if values["settled"] else ", unsettled (hollow marker)"
        print(f"  {amplitude:.1f} V {load * 1e3:g} mA: {caption}{state}")
    bounds = plot_efficiency(points, DOC / "curve_efficiency.png")
    if bounds:
        print(f"plots: windows with no packet, efficiency bounded by their loss: {'; '.join(bounds)}")
    plot_vout(points, DOC / "curve_vout.png")

    time, vout, load, caption = step
    print(f"plots: load step from {caption}, and run on to 4 us from {longer[3]}")
    plot_step(time, vout, load, DOC / "step_response.png", longer=longer[:3])
    print("plots: the model's step overlay and loop gain are not drawn, since no model data is given")
    return 0


if __name__ == "__main__":
    sys.exit(main())
