"""The demo's summary against a signoff sim log of reg at tt, 3.3 V and 10 mA."""

from pathlib import Path

import pytest

from ocarect import demo

CONFIG = Path(__file__).parent.parent / "signoff" / "ocarectifier.toml"
HERE = {"amp": 3.3, "iload": 10e-3}
LOG = """reg tt amp=3.3 iload=0.01: vout_v=2.5065, eff_pct=82.383, loss_mw=6.9023, pctrl_uw=280.69, packets=11
row function_tt, met on the schematic: 2.50651 V (at least 2.425, at most 2.575) at tt amp=3.3 iload=0.01
row function_corners, met on the schematic: 2.50651 V (at least 2.425, at most 2.575) at tt amp=3.3 iload=0.01
row vout_corners, met on the schematic: 2.50651 V (at least 2.425, at most 2.575) at tt amp=3.3 iload=0.01
row efficiency, met on the schematic: 82.3835 % (at least 70) at tt amp=3.3 iload=0.01
row efficiency_stretch, met on the schematic: 82.3835 % (at least 80) at tt amp=3.3 iload=0.01
row ctrl_power, met on the schematic: 280.694 uW (at most 500) at tt amp=3.3 iload=0.01
row stage_loss_light, missed on the schematic: 6.90225 mW (at most 1.5) at tt amp=3.3 iload=0.01
row no_reverse_conduction, met on the schematic: 0 half-cycles (at most 0) at tt amp=3.3 iload=0.01
Not a sign-off.""".splitlines()


def run(lines, corner="tt", needed=("vout_v", "eff_pct", "pctrl_uw")):
    return demo.summary(lines, demo.rows(CONFIG), "reg", corner, HERE, needed)


def test_rows_of_other_conditions_are_left_out():
    shown, problems = run(LOG)
    print("\n".join(shown))
    assert not problems
    names = [line.split(",")[0] for line in shown if line.startswith("row ")]
    assert names == ["row function_tt", "row function_corners", "row efficiency", "row efficiency_stretch"]
    assert LOG[0] in shown


def test_tt_row_is_left_out_at_another_corner():
    shown, problems = run(LOG, corner="ss_cold")
    assert not problems
    assert not any(line.startswith("row function_tt,") for line in shown)


def test_missing_figure_fails():
    lines = [LOG[0].replace(", eff_pct=82.383", "")] + LOG[1:]
    shown, problems = run(lines)
    assert "no eff_pct in the output" in problems
    assert "no eff_pct in the output, for row efficiency" in problems


def test_figure_without_a_row_must_be_printed():
    lines = [LOG[0].replace(", pctrl_uw=280.69", "")] + LOG[1:]
    assert run(lines)[1] == ["no pctrl_uw in the output"]


@pytest.mark.parametrize("row, fails", [("efficiency", True), ("efficiency_stretch", False)])
def test_missed_row_fails_unless_stretch(row, fails):
    lines = [line.replace(f"row {row}, met on", f"row {row}, missed on") for line in LOG]
    problems = run(lines)[1]
    if fails:
        assert len(problems) == 1 and problems[0].startswith(f"row {row} missed on the schematic:")
    else:
        assert not problems


def test_missing_log_fails(tmp_path, capsys):
    code = demo.main([str(CONFIG), "reg", str(tmp_path / "demo.log"), "--at", "amp=3.3", "--at", "iload=10e-3"])
    assert code == 1
    assert "did not run" in capsys.readouterr().out
