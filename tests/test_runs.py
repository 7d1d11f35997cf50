"""Reading finished runs back from their folders."""

import json

import pytest

from ocarect import runs
from ocarect.waveform import WaveformError


def make_run(tmp_path, extracted=True, log="vout_v = 2.50651\neff_pct = 82.2831\n"):
    out = tmp_path / "curve_3v3_10m"
    point = out / "spec" / "curve" / "tt_amp_3.3_iload_0.01"
    point.mkdir(parents=True)
    title = "* power_stage, extracted by the project\n" if extracted else "* power_stage\n"
    (point / "cells.spice").write_text("* The cells of bench curve\n" + title + ".subckt power_stage rfa rfb\n.ends\n")
    (point / "post.log").write_text(log)
    (point / "run.log").write_text("vea_start_v = 1.46e-01\nvea_curve_v = 1.1695e-01\n")
    (out / "run.json").write_text(json.dumps({"commit": "0123456789abcdef", "clean": True, "cpu_s": 97.0}))
    return out, point


def test_figures_and_problems(tmp_path):
    _, point = make_run(tmp_path, log="vout_v = 2.50584\nunsettled: drift_mv = +2.51, not under 2 mV\n"
                                      "settled = 0\n")
    values, problems = runs.figures(point / "post.log")
    assert values == {"vout_v": 2.50584, "settled": 0.0}
    assert problems == ["unsettled: drift_mv = +2.51, not under 2 mV"]
    assert runs.printed(point / "run.log", "vea_curve_v") == pytest.approx(0.11695)
    assert runs.printed(point / "run.log", "level_v") is None


def test_garbled_or_missing_figures_fail(tmp_path):
    _, point = make_run(tmp_path, log="vout_v = 2.5O6\n")
    with pytest.raises(WaveformError, match="unreadable figure line"):
        runs.figures(point / "post.log")
    with pytest.raises(WaveformError, match="did not finish"):
        runs.figures(point / "absent.log")


@pytest.mark.parametrize("extracted, says", [(True, "extracted"), (False, "schematic")])
def test_caption_names_commit_and_netlist(extracted, says, tmp_path):
    out, _ = make_run(tmp_path, extracted)
    assert runs.caption(out, "curve") == f"{out} (commit 0123456, tt, {says} power stage)"


def test_a_run_without_record_or_folder_fails(tmp_path):
    out, point = make_run(tmp_path)
    (out / "run.json").write_text("{")
    with pytest.raises(WaveformError, match="unreadable"):
        runs.caption(out, "curve")
    with pytest.raises(WaveformError, match="0 runs of bench step"):
        runs.point_folder(out, "step")
    (point / "cells.spice").write_text("* nothing\n")
    with pytest.raises(WaveformError, match="no power stage"):
        runs.netlist(point)
