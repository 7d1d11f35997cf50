"""Load step, release and stress window against synthetic waveforms with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ocarect import loadstep, measure, post
from ocarect.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
CARRIER = 13.56e6
PERIOD = 1 / CARRIER


def post_in(tmp_path, bench, monkeypatch, capsys):
    """Run post on what tmp_path holds: (exit code, {figure: value}, printed text)."""
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main([bench])
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        name, _, value = line.partition(" = ")
        if value and not line.startswith(("Error", "release:")):
            values[name] = float(value)
    return code, values, printed


def write_table(path, table):
    with open(path, "w") as out:
        out.write(" ".join(table) + "\n")
        np.savetxt(out, np.column_stack(list(table.values())), fmt="%.10g")


# step

def test_step_known_lowest_point(tmp_path, monkeypatch, capsys):
    """step_known falls to 2.420 V at 2.51 us, 0.5 us after the step's 10 % point, and ends 65 mV above that."""
    shutil.copy(CASES / "step_known.dat", tmp_path / "step.dat")
    code, values, _ = post_in(tmp_path, "step", monkeypatch, capsys)
    assert code == 0
    assert values["undershoot_mv"] == pytest.approx(80.0, abs=0.1)
    # the period mean of the asymmetric V centres 16 ns after its vertex
    assert values["lowest_us"] == pytest.approx(0.5, abs=0.03)
    assert values["recovered_mv"] == pytest.approx(65.0, abs=0.1)


def test_step_lowest_point_in_the_last_tenth_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "step_late_low.dat", tmp_path / "step.dat")
    code, values, printed = post_in(tmp_path, "step", monkeypatch, capsys)
    assert code == 1
    assert "lowest point comes 9.5" in printed and "last 20%" in printed
    assert not values


def test_step_record_must_reach_past_the_lowest_point(tmp_path, monkeypatch, capsys):
    """step_known cut 2.99 us after the step holds its lowest point in its first fifth; cut 0.59 us after, the
    lowest point at 0.5 us lies in its last fifth, although the lowest value is the same."""
    table = read_table(CASES / "step_known.dat")
    for stop, passes in ((5.0e-6, True), (2.6e-6, False)):
        keep = table["time"] <= stop
        write_table(tmp_path / "step.dat", {name: values[keep] for name, values in table.items()})
        code, values, printed = post_in(tmp_path, "step", monkeypatch, capsys)
        assert code == (0 if passes else 1)
        if passes:
            assert values["lowest_us"] == pytest.approx(0.5, abs=0.03)
            assert values["undershoot_mv"] == pytest.approx(80.0, abs=0.1)
        else:
            assert "lowest point comes 0.5" in printed and not values


def test_lowest_point_ignores_the_ripple():
    """A flat bottom at 3 us with 1 mV of ripple at twice the carrier: the raw minimum wanders, the mean does not."""
    time = np.arange(0, 6e-6, 0.1e-9)
    vout = 2.5 - 7e-3 + 0.5e-3 * ((time - 3e-6) / 1e-6) ** 2 + 0.5e-3 * np.cos(4 * np.pi * CARRIER * time)
    after, mean = loadstep.turning_point(time, vout, 0.5e-6, highest=False, event="step")
    assert after == pytest.approx(2.5e-6, abs=0.03e-6)
    assert mean == pytest.approx(2.493, abs=2e-5)
    after, _ = loadstep.turning_point(time, 5.0 - vout, 0.5e-6, highest=True, event="release")
    assert after == pytest.approx(2.5e-6, abs=0.03e-6)


@pytest.mark.parametrize("case, column", [("step_known.dat", "i(vload)"), ("step_known.dat", "v(vout)"),
                                          ("reg_garbled.dat", None)])
def test_step_missing_or_garbled_fails(case, column, tmp_path, monkeypatch, capsys):
    if column:
        table = read_table(CASES / case)
        del table[column]
        write_table(tmp_path / "step.dat", table)
    else:
        shutil.copy(CASES / case, tmp_path / "step.dat")
    code, values, printed = post_in(tmp_path, "step", monkeypatch, capsys)
    assert code == 1
    assert (f"missing {column}" if column else "unreadable line") in printed
    assert not values


# release

RELEASE_EDGE = 0.51e-6  # the 90 % point of the load's fall from 10 mA, 0.5 to 0.6 us
PEAK_AT = 1.51e-6


def release_table(conducts, stop=3e-6, rise=8e-3, peak_at=PEAK_AT):
    """A release.dat: 14 ns windows on each side, a 5 ns gate 0.5 ns into every window that conducts(start).

    vout sits at 2.5 V, rises on a parabola by rise to peak_at after the release and then sinks 0.07 mV/us.
    vea falls from 0.17 V at the release to 0.05 V at the end.
    """
    time = np.arange(0, stop, 0.25e-9)
    half = PERIOD / 2

    def pulses(offset, width, chosen):
        wave = np.zeros_like(time)
        for start in np.arange(offset, stop, PERIOD):
            if chosen(start):
                phase = time - start - 0.5e-9 * (width < 10e-9)
                wave = np.maximum(wave, 1.2 * np.clip(np.minimum(phase / 0.2e-9, (width - phase) / 0.2e-9), 0, 1))
        return wave

    always = lambda start: True  # noqa: E731
    rising = np.clip((time - RELEASE_EDGE) / (peak_at - RELEASE_EDGE), 0, 1)
    vout = 2.5 + rise * (1 - (1 - rising) ** 2) - 0.07e3 * np.clip(time - peak_at, 0, None) * 1e-3
    return {"time": time, "v(vout)": vout,
            "i(vload)": np.interp(time, [0, 0.5e-6, 0.6e-6, stop], [10e-3, 10e-3, 40e-6, 40e-6]),
            "v(vdd)": np.full_like(time, 1.2),
            "v(xdut.ca)": pulses(0.0, 14e-9, always), "v(xdut.cb)": pulses(half, 14e-9, always),
            "v(xdut.ga)": pulses(0.0, 5e-9, conducts), "v(xdut.gb)": pulses(half, 5e-9, conducts),
            "v(xdut.vea)": np.interp(time, [0, RELEASE_EDGE, stop], [0.17, 0.17, 0.05])}


def window_start(at):
    """The first window start (either side) at or after at."""
    half = PERIOD / 2
    return np.ceil(at / half - 1e-9) * half


def test_release_known_peak_and_first_packet(tmp_path, monkeypatch, capsys):
    """Conduction up to 1.4 us, one packet in the window that opens at 2.5 us or after, 8 mV of overshoot."""
    packet = window_start(2.5e-6)
    write_table(tmp_path / "release.dat",
                release_table(lambda start: start < 1.4e-6 or abs(start - packet) < 1e-12))
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 0, printed
    assert values["overshoot_mv"] == pytest.approx(8.0, abs=0.05)
    assert values["vout_peak_v"] == pytest.approx(2.508, abs=5e-5)
    # the top is nearly flat, since vout sinks only 0.07 mV/us after the peak
    assert values["peak_us"] == pytest.approx(1.0, abs=0.05)
    assert values["vea_low_v"] == pytest.approx(0.05, abs=1e-3)
    assert values["vea_low_us"] == pytest.approx(1e6 * (3e-6 - RELEASE_EDGE), abs=1e-3)
    assert values["stopped_us"] == pytest.approx(1e6 * (window_start(1.4e-6) - RELEASE_EDGE), abs=1e-3)
    assert values["first_packet_us"] == pytest.approx(1e6 * (packet - RELEASE_EDGE), abs=1e-3)
    assert "no_packet_for_us" not in values


def test_release_without_a_packet_gives_only_a_bound(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "release.dat", release_table(lambda start: start < 1.4e-6))
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 0, printed
    assert "first_packet_us" not in values
    assert "no half-cycle conducts after the stop" in printed
    # the last whole window closes 14 ns after it opens, before the end of the record
    last = window_start(3e-6 - 14.2e-9 - PERIOD / 2)
    assert values["no_packet_for_us"] == pytest.approx(1e6 * (last - RELEASE_EDGE), abs=1e-3)


def test_release_dither_at_the_stop_is_not_the_first_packet(tmp_path, monkeypatch, capsys):
    """Skip, conduct, skip twice and conduct again before the stop at 1.4 us: the stop is the long run of skips."""
    dither = [window_start(1.2e-6 + k * PERIOD / 2) for k in (0, 2, 3)]
    write_table(tmp_path / "release.dat",
                release_table(lambda start: start < 1.4e-6 and not any(abs(start - t) < 1e-12 for t in dither)))
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 0, printed
    assert values["stopped_us"] == pytest.approx(1e6 * (window_start(1.4e-6) - RELEASE_EDGE), abs=1e-3)
    assert "first_packet_us" not in values


def test_release_peak_in_the_last_fifth_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "release.dat", release_table(lambda start: start < 1.4e-6, peak_at=2.9e-6))
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 1
    assert "highest point comes" in printed
    assert not values


@pytest.mark.parametrize("conducts, says", [(lambda start: True, "conduction has not stopped"),
                                            (lambda start: False, "no half-cycle conducts before the release")])
def test_release_without_its_events_fails(conducts, says, tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "release.dat", release_table(conducts))
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 1
    assert says in printed
    assert not values


@pytest.mark.parametrize("column", ["v(xdut.ga)", "v(xdut.vea)", "i(vload)"])
def test_release_missing_column_fails(column, tmp_path, monkeypatch, capsys):
    table = release_table(lambda start: start < 1.4e-6)
    del table[column]
    write_table(tmp_path / "release.dat", table)
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 1
    assert f"missing {column}" in printed
    assert not values


def test_release_garbled_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "reg_garbled.dat", tmp_path / "release.dat")
    code, values, printed = post_in(tmp_path, "release", monkeypatch, capsys)
    assert code == 1
    assert "unreadable line" in printed


def test_half_cycles_interleave_both_sides():
    table = release_table(lambda start: start < 1.4e-6, stop=2e-6)
    found = measure.half_cycles(table["time"], [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                [table["v(xdut.ga)"], table["v(xdut.gb)"]], 0.6)
    starts, conducting, ended = (np.array(column) for column in zip(*found))
    assert np.diff(starts) == pytest.approx(np.full(len(starts) - 1, PERIOD / 2), abs=0.2e-9)
    assert conducting.sum() == np.sum(starts < 1.4e-6)
    assert not ended.any()


# stress window

@pytest.mark.parametrize("first, second", [(40e-6, 10e-3), (10e-3, 40e-6)])
def test_stress_window_holds_the_edge(first, second):
    time = np.linspace(0.3e-6, 0.7e-6, 4001)
    table = {"time": time, "i(vload)": np.interp(time, [0, 0.45e-6, 0.55e-6, 1e-6], [first, first, second, second])}
    start, end = loadstep.stress_edge(table)
    assert start == pytest.approx(0.46e-6, abs=1e-10)
    assert end == pytest.approx(0.54e-6, abs=1e-10)


@pytest.mark.parametrize("stop, edge_at, says", [(0.65e-6, 0.45e-6, "less than 147.5 ns"),
                                                 (0.7e-6, 0.25e-6, "goes from 5.020 to 10.000 mA"),
                                                 (0.7e-6, None, "goes from 10.000 to 10.000 mA")])
def test_stress_window_without_its_edge_fails(stop, edge_at, says):
    time = np.linspace(0.3e-6, stop, 4001)
    load = np.full_like(time, 10e-3) if edge_at is None else \
        np.interp(time, [0, edge_at, edge_at + 0.1e-6, 1e-6], [40e-6, 40e-6, 10e-3, 10e-3])
    with pytest.raises(WaveformError, match=says):
        loadstep.stress_edge({"time": time, "i(vload)": load})


def test_stress_window_without_load_current_fails():
    time = np.linspace(0.3e-6, 0.7e-6, 11)
    with pytest.raises(WaveformError, match="no load current"):
        loadstep.stress_edge({"time": time, "v(vout)": np.full_like(time, 2.5)})
