"""The datasheet plot script: hooks for the model's data, and missing runs."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

pytest.importorskip("matplotlib")
from matplotlib.image import imread  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def small_png(path):
    height, width = imread(path).shape[:2]
    return (width, height) == (600, 400) and path.stat().st_size < 100_000


def test_loop_gain_hook(tmp_path):
    frequency = np.logspace(3, 8, 300)
    gain = 1e4 / (1 + 2j * np.pi * frequency / 1e3) / (1 + 2j * np.pi * frequency / 3e6)
    response = (frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))))
    plots.plot_loop_gain({"40 uA": response, "10 mA": response}, tmp_path / "loop.png")
    assert small_png(tmp_path / "loop.png")


def test_step_overlay_hook(tmp_path):
    time = np.linspace(0, 1.9e-6, 500)
    load = np.where(time < 0.5e-6, 40e-6, 10e-3)
    vout = 2.5 - 5e-3 * (time > 0.5e-6) * np.exp(-(time - 0.5e-6) / 0.2e-6)
    plots.plot_step_overlay(time, vout, load, time[::5], vout[::5] - 1e-3, tmp_path / "step.png")
    assert small_png(tmp_path / "step.png")


@pytest.mark.parametrize("change", ["length", "nan", "falling"])
def test_hooks_refuse_bad_arrays(change, tmp_path):
    frequency = np.logspace(3, 8, 50)
    magnitude, phase = np.zeros(50), np.full(50, -90.0)
    if change == "length":
        phase = phase[:-1]
    elif change == "nan":
        magnitude[3] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(ValueError):
        plots.plot_loop_gain({"10 mA": (frequency, magnitude, phase)}, tmp_path / "loop.png")
    assert not (tmp_path / "loop.png").exists()


def test_missing_runs_fail_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "BUILD", tmp_path)
    monkeypatch.setattr(plots, "DOC", tmp_path)
    assert plots.main() == 1
    printed = capsys.readouterr().out
    assert "missing input run" in printed and "curve_3v0_40u" in printed and "make curves" in printed
    assert not list(tmp_path.glob("*.png"))
