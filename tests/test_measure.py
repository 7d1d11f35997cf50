"""Measurements against synthetic waveforms with known answers (tests/cases/make_cases.py)."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ocarect import measure, post, stress
from ocarect.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def run_post(tmp_path, bench, files, monkeypatch, capsys):
    for source, target in files.items():
        shutil.copy(CASES / source, tmp_path / target)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main([bench])
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return code, values, printed


def test_efficiency_counts_pins_not_tank(tmp_path, monkeypatch, capsys):
    code, values, _ = run_post(tmp_path, "reg", {"reg_known.dat": "reg.dat"}, monkeypatch, capsys)
    assert code == 0
    assert values["eff_pct"] == pytest.approx(100 * 25.0125 / 30.36, abs=0.1)
    assert values["pctrl_uw"] == pytest.approx(360, rel=1e-3)
    assert values["cpu_s"] == 12.5


def test_regulation_level_ripple_drift(tmp_path, monkeypatch, capsys):
    _, values, _ = run_post(tmp_path, "reg", {"reg_known.dat": "reg.dat"}, monkeypatch, capsys)
    assert values["vout_v"] == pytest.approx(2.50125, abs=2e-4)
    assert values["drift_mv"] == pytest.approx(2.5, abs=0.3)
    assert values["ripple_mv"] == pytest.approx(2.0, abs=0.3)
    assert values["vout_settle_v"] == pytest.approx(2.49125, abs=2e-4)


def test_gating_counts(tmp_path, monkeypatch, capsys):
    _, values, _ = run_post(tmp_path, "reg", {"reg_known.dat": "reg.dat"}, monkeypatch, capsys)
    assert values["packets"] == 9
    assert values["conducting_pct"] == pytest.approx(75.0)
    assert values["ended_by_window"] == 3


def test_no_packet_fails(tmp_path, monkeypatch, capsys):
    table = read_table(CASES / "reg_known.dat")
    table["v(xdut.ga)"][:] = 0
    table["v(xdut.gb)"][:] = 0
    names = list(table)
    with open(tmp_path / "reg.dat", "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, np.column_stack([table[name] for name in names]))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["reg"]) == 1
    assert "no packet" in capsys.readouterr().out


def test_step_undershoot_and_settling(tmp_path, monkeypatch, capsys):
    code, values, _ = run_post(tmp_path, "step", {"step_known.dat": "step.dat"}, monkeypatch, capsys)
    assert code == 0
    assert values["undershoot_mv"] == pytest.approx(80.0, abs=0.5)
    assert values["settle_us"] == pytest.approx(0.49 + np.log(80 / 25), abs=0.02)


def test_settling_still_moving_fails():
    time = np.linspace(0, 10e-6, 1001)
    vout = np.where(time < 2e-6, 2.5, 2.5 - 0.3 * np.exp(-(time - 2e-6) / 4e-6))
    with pytest.raises(WaveformError, match="not settled"):
        measure.settling_time(time, vout, 2e-6, 25e-3)


def test_settling_ringing_reads_long():
    time = np.linspace(0, 10e-6, 2001)
    ring = 0.05 * np.sin(2 * np.pi * time / 0.5e-6) * (time < 7.5e-6)
    vout = np.where(time < 2e-6, 2.5, 2.5 + ring)
    assert measure.settling_time(time, vout, 2e-6, 25e-3) == pytest.approx(5.5e-6, abs=0.1e-6)


def test_undershoot_sign():
    time = np.linspace(0, 4e-6, 401)
    rising = np.where(time < 2e-6, 2.5, 2.56)
    assert measure.undershoot(time, rising, 2e-6) == pytest.approx(0.0, abs=1e-9)


def test_line_regulation(tmp_path, monkeypatch, capsys):
    code, values, _ = run_post(tmp_path, "line", {"line_known.dat": "line.dat"}, monkeypatch, capsys)
    assert code == 0
    assert values["dvout_mv"] == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("listing", ["stress_listing.txt", "stress_listing_reversed.txt"])
def test_stress_picks_worst_in_either_order(listing):
    terminals = stress.devices((CASES / listing).read_text())
    assert "xsrc.xm9.nsg13_hv_nmos" not in terminals
    assert terminals["xdut.xr1.nr1"] == ["d1", "0", "g1"]
    volts, device, first, second = stress.worst_pair(terminals, stress.read_raw(CASES / "stress.raw"))
    assert volts == pytest.approx(3.45, abs=1e-6)
    assert device == "xdut.xm2.nsg13_hv_pmos"
    assert {first, second} == {"g2", "s2"}


def test_stress_missing_node_fails():
    terminals = {"xdut.xm1": ["d1", "nowhere"]}
    with pytest.raises(WaveformError, match="nowhere"):
        stress.worst_pair(terminals, stress.read_raw(CASES / "stress.raw"))


def test_stress_truncated_raw_fails(tmp_path):
    text = (CASES / "stress.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError):
        stress.read_raw(tmp_path / "cut.raw")


def test_equilibrium():
    time = np.linspace(0, 8e-6, 801)
    vcap = 0.4 + 2e3 * time  # 2 mV/us
    assert measure.equilibrium(time, np.full_like(time, 2.49), vcap, 5e-6) == pytest.approx(2.48, abs=1e-9)


@pytest.mark.parametrize("name, needed", [("reg_garbled.dat", ()), ("reg_nan.dat", ()), ("absent.dat", ()),
                                          ("step_known.dat", ("v(vout)", "v(amp)"))])
def test_bad_waveforms_fail(name, needed):
    with pytest.raises(WaveformError):
        read_table(CASES / name, needed)


def test_post_fails_without_waveform(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["step"]) == 1


def test_post_fails_without_finished_run(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "line_known.dat", tmp_path / "line.dat")
    (tmp_path / "run.log").write_text("ngspice stopped\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["line"]) == 1
