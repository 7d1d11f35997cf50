"""Averaged model: charge, fit, loop margin and bad inputs."""

import threading
import time
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from ocarect import loadstep, model, model_bench
from ocarect.waveform import WaveformError

PLANT = model.Rectifier(amp=3.3, carrier=13.56e6, rs=4.2, d_on=1.7e-9, d_off=3.5e-9, d_window=0.2e-9,
                        t_min=2.8e-9, vbase=0.105, vtop=0.496)
AMP = model.ErrorAmp(alpha=0.32, kp=20, tau_z=5.3e-6, gain=1400, gbw=60e6, vref=0.8, vea_max=np.inf,
                     rdiv=250e3)


def test_charge_matches_the_integral_of_the_source_current():
    vout, vea = 2.5, 0.2
    start, length = PLANT.conduction(vout, vea)
    t = np.linspace(start, start + length, 20001)
    current = (PLANT.amp * np.sin(PLANT.omega * t) - vout) / PLANT.rs
    assert PLANT.charge(vout, vea) == pytest.approx(np.trapezoid(current, t), rel=1e-6)
    assert PLANT.current(vout, vea) == pytest.approx(2 * PLANT.carrier * PLANT.charge(vout, vea))


def test_conduction_follows_the_command_and_the_shortest_pulse():
    window = PLANT.window(2.5)
    assert window == pytest.approx((np.pi - 2 * np.arcsin(2.5 / 3.3)) / PLANT.omega)
    _, half = PLANT.conduction(2.5, PLANT.vbase + 0.25 * (PLANT.vtop - PLANT.vbase))
    assert half == pytest.approx(0.25 * (window + PLANT.d_window) + PLANT.d_off - PLANT.d_on)
    assert PLANT.conduction(2.5, PLANT.vbase + 1e-4)[1] == pytest.approx(PLANT.t_min)
    assert PLANT.charge(2.5, PLANT.vbase - 1e-3) == 0.0


def test_output_falls_with_load_and_rises_with_vea():
    assert PLANT.vout_resistive(0.2, 200) < PLANT.vout_resistive(0.2, 400)
    assert PLANT.vout_resistive(0.15, 200) < PLANT.vout_resistive(0.2, 200)


def test_fit_recovers_a_known_source_resistance_and_tail():
    truth = replace(PLANT, d_off=PLANT.d_off + 0.6e-9)
    points = [(vea, 200.0, truth.vout_resistive(vea, 200.0)) for vea in (0.14, 0.17, 0.2)]
    fitted, worst = model.fit(replace(PLANT, rs=8.0), points, guess=8.0)
    assert fitted.rs == pytest.approx(4.2, rel=1e-3)
    assert fitted.d_off == pytest.approx(truth.d_off, abs=2e-12)
    assert worst < 1e-3


def test_fit_recovers_a_known_shortest_conduction():
    truth = replace(PLANT, t_min=2.2e-9)
    points = [(vea, 200.0, truth.vout_resistive(vea, 200.0)) for vea in (0.107, 0.14, 0.2)]
    assert truth.conduction(2.5, 0.107)[1] == pytest.approx(2.2e-9)
    fitted, worst = model.fit(replace(PLANT, rs=8.0), points, guess=8.0, shortest=True)
    assert fitted.rs == pytest.approx(4.2, rel=1e-3)
    assert fitted.d_off == pytest.approx(truth.d_off, abs=5e-12)
    assert fitted.t_min == pytest.approx(2.2e-9, abs=5e-12)
    assert worst < 1e-3
    unfloored, _ = model.fit(replace(PLANT, rs=8.0), points, guess=8.0)
    assert unfloored.t_min == PLANT.t_min


def test_fit_of_the_shortest_conduction_needs_three_points():
    points = [(vea, 200.0, PLANT.vout_resistive(vea, 200.0)) for vea in (0.107, 0.2)]
    with pytest.raises(ValueError):
        model.fit(PLANT, points, shortest=True)


def test_fit_of_one_point_moves_only_the_resistance():
    point = [(0.17, 200.0, PLANT.vout_resistive(0.17, 200.0))]
    fitted, _ = model.fit(replace(PLANT, rs=8.0), point, guess=8.0)
    assert fitted.rs == pytest.approx(4.2, rel=1e-4)
    assert fitted.d_off == PLANT.d_off


def test_fit_reports_the_worst_point_in_percent():
    points = [(vea, 200.0, PLANT.vout_resistive(vea, 200.0)) for vea in (0.14, 0.17, 0.2)]
    points[1] = (0.17, 200.0, points[1][2] * 1.10)
    _, worst = model.fit(PLANT, points)
    assert 3 < worst < 10


@pytest.mark.parametrize("points", [[], [(0.2, 200.0)], [(0.2, 200.0, float("nan"))], [(0.2, -200.0, 2.5)]])
def test_fit_fails_on_a_missing_or_garbled_sweep(points):
    with pytest.raises(ValueError):
        model.fit(PLANT, points)


@pytest.mark.parametrize("pole_ratio,margin", [(1.0, 45.0), (3.0, 90 - np.degrees(np.arctan(1 / 3))),
                                                (1e6, 90.0)])
def test_phase_margin_of_a_known_loop(pole_ratio, margin):
    crossover = 2 * np.pi * 100e3
    freq = np.logspace(3, 8, 2000)
    s = 2j * np.pi * freq
    pole = pole_ratio * crossover
    # scale so that |T| = 1 exactly at the crossover
    gain = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    loop = gain / s / (1 + s / pole)
    found, at = model.phase_margin(freq, loop)
    assert found == pytest.approx(margin, abs=1.0)
    assert at == pytest.approx(100e3, rel=0.02)


def test_phase_margin_fails_without_a_crossing():
    freq = np.logspace(3, 6, 100)
    with pytest.raises(ValueError):
        model.phase_margin(freq, np.full(len(freq), 10.0 + 0j))
    with pytest.raises(ValueError):
        model.phase_margin(freq, np.full(len(freq), np.nan + 0j))


def test_error_amp_gain_is_kp_alpha_between_zero_and_pole():
    response = AMP.response([1e6 / 3])
    assert abs(response[0]) == pytest.approx(AMP.kp * AMP.alpha, rel=0.05)
    assert abs(AMP.response([100.0])[0]) > 10 * AMP.kp * AMP.alpha


def test_error_amp_fit_recovers_its_own_response():
    freq = np.logspace(1, 7, 121)
    measured = AMP.response(freq)
    fitted, worst = model.fit_error_amp(replace(AMP, kp=12, tau_z=2e-6, gbw=30e6), freq, measured)
    assert fitted.kp == pytest.approx(20, rel=1e-3)
    assert fitted.tau_z == pytest.approx(5.3e-6, rel=1e-3)
    assert worst < 0.1


def test_skip_loop_has_the_integral_crossover():
    freq = np.logspace(2, 8, 1500)
    loop, rate = model.loop_gain_skip(PLANT, AMP, 2.5, 40e-6, freq)
    assert model.loop_gain(PLANT, AMP, 2.5, 40e-6, 1e-6, freq)[1] == "skip"
    assert model.loop_gain(PLANT, AMP, 2.5, 10e-3, 1e-6, freq)[1] == "width"
    assert rate == pytest.approx((40e-6 + 2.5 / AMP.rdiv) / PLANT.packet(2.5))
    margin, at = model.phase_margin(freq, loop)
    assert at == pytest.approx(1 / (2 * np.pi * AMP.tau_z), rel=0.2)
    assert 45 < margin < 90


def test_skip_loop_refuses_a_load_served_by_width():
    with pytest.raises(ValueError):
        model.loop_gain_skip(PLANT, AMP, 2.5, 20e-3, np.logspace(2, 8, 10))


def test_step_simulation_droops_by_the_charge_balance():
    # no packet at all: vout falls by the load's charge on the capacitor
    dead = replace(PLANT, vbase=10.0, vtop=11.0)
    times, vouts, _ = model.simulate(dead, AMP, 1e-6, lambda t: 1e-3, 1e-6, 2.5, 0.1)
    expected = 2.5 - (1e-3 + 2.5 / AMP.rdiv) * times[-1] / 1e-6
    assert vouts[-1] == pytest.approx(expected, abs=2e-4)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        model_bench.read_table(tmp_path / "openloop.dat", ("v(vout)",))


def test_efficiency_over_width_returns_the_measured_split_at_the_drawn_width():
    losses = {"pfet": 3.5e-3, "nfet": 0.9e-3, "drive": 0.9e-3, "fixed": 1.0e-3}
    efficiency, ron = model.efficiency_over_width(PLANT, losses, [2400.0], 2400.0, 2.5, 11e-3)
    output = 2.5 * 11e-3
    assert efficiency[0] == pytest.approx(100 * output / (output + sum(losses.values())), rel=1e-9)
    assert 0 < ron < PLANT.rs


def test_efficiency_over_width_trades_conduction_against_drive():
    losses = {"pfet": 3.5e-3, "nfet": 0.9e-3, "drive": 0.9e-3, "fixed": 1.0e-3}
    efficiency, _ = model.efficiency_over_width(PLANT, losses, [800.0, 2400.0, 40000.0], 2400.0, 2.5, 11e-3)
    assert efficiency[1] > efficiency[0]
    assert efficiency[1] > efficiency[2]
    with pytest.raises(ValueError):
        model.efficiency_over_width(PLANT, {"pfet": 3.5e-3}, [2400.0], 2400.0, 2.5, 11e-3)


def test_balance_of_two_held_points_is_where_the_load_takes_the_current():
    # a rectifier giving 30 mA at 2.4 V and 10 mA at 2.8 V, against 125 ohm
    low, high = (0.2, 80.0, 2.4, 30e-3), (0.2, 280.0, 2.8, 10e-3)
    level = model_bench.balance(low, high, 125.0)
    current = 30e-3 + (level - 2.4) * (10e-3 - 30e-3) / 0.4
    assert level / 125.0 == pytest.approx(current, rel=1e-9)
    assert model_bench.balance(high, low, 125.0) == pytest.approx(level, rel=1e-12)


PERIOD = 1 / model_bench.CARRIER


def openloop_table(times, vout, target, cut, vctl, vea=0.2):
    return {"time": times, "v(vout)": vout, "v(xdut.vea)": np.full(len(times), vea), "v(target)": target,
            "v(cut)": cut, "v(xdut.xsaw.vctl)": vctl}


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_held_measure_takes_the_servo_from_the_load_and_the_trim_walk():
    times = np.linspace(0, 0.3e-6, 3001)
    # the servo pushes 1 mA into vout held 0.1 mV under target, and the trim walks 11 mV a period
    vout = np.full(len(times), 2.4999)
    vctl = 0.35 + 11e-3 * times / PERIOD
    table = openloop_table(times, vout, np.full(len(times), 2.5), np.ones(len(times)), vctl)
    point = model_bench.held_measure(table, 0.298e-6, 125.0)
    assert point.current == pytest.approx(2.4999 / 125 - 1e-3, rel=1e-6)
    assert point.rload == pytest.approx(2.4999 / point.current)
    assert point.trim_moved == pytest.approx(22e-3, rel=1e-3)
    assert point.trim == pytest.approx(0.35 + 11e-3 * (0.298e-6 / PERIOD - 1), rel=1e-4)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.check_trim(point, "walking")
    model_bench.check_trim(point._replace(trim_moved=-6e-3), "settled")


def test_held_measure_fails_once_the_servo_has_let_go():
    times = np.linspace(0, 0.3e-6, 3001)
    cut = np.where(times < 0.25e-6, 1.0, 0.0)
    table = openloop_table(times, np.full(len(times), 2.5), np.full(len(times), 2.5), cut, np.full(len(times), 0.4))
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.held_measure(table, 0.298e-6, 125.0)


def test_trim_at_the_balance_lies_on_the_line_of_the_pair():
    low = model_bench.HeldPoint(0.2, 100.0, 2.46, 24e-3, 0.36, 0.0)
    high = model_bench.HeldPoint(0.2, 100.0, 2.54, 22e-3, 0.37, 0.0)
    assert model_bench.trim_at(low, high, 2.58) == pytest.approx(0.375)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.trim_at(low, low, 2.58)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.balance(low, high._replace(current=float("nan")), 125.0)


def test_settled_level_compares_the_last_two_blocks_of_periods():
    times = np.linspace(0, 0.9e-6, 9001)
    level, offset, tau = 2.6, 0.03, 0.2e-6
    vout = level + offset * np.exp(-times / tau)
    table = openloop_table(times, vout, vout, np.zeros(len(times)), np.full(len(times), 0.38))
    vea, found, moved = model_bench.settled_level(table, 0.9e-6, 0.1e-6)
    block = model_bench.SETTLE_PERIODS * PERIOD

    def mean(start, stop):
        return level + offset * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)

    assert vea == pytest.approx(0.2)
    assert found == pytest.approx(mean(0.9e-6 - block, 0.9e-6), abs=2e-6)
    assert moved == pytest.approx(mean(0.9e-6 - block, 0.9e-6) - mean(0.9e-6 - 2 * block, 0.9e-6 - block), abs=2e-6)
    with pytest.raises(WaveformError):
        model_bench.settled_level(table, 0.9e-6, 0.4e-6)


def test_garbled_openloop_file_fails(tmp_path):
    times = np.linspace(0, 0.3e-6, 301)
    table = openloop_table(times, np.full(len(times), 2.5), np.full(len(times), 2.5), np.ones(len(times)),
                           np.full(len(times), 0.4))
    del table["v(xdut.xsaw.vctl)"]
    write_table(tmp_path / "openloop.dat", table)
    with pytest.raises(WaveformError):
        model_bench.read_table(tmp_path / "openloop.dat", model_bench.OPENLOOP_COLUMNS)
    text = (tmp_path / "openloop.dat").read_text().splitlines()
    text[40] = text[40].replace(" ", " x", 1)
    (tmp_path / "openloop.dat").write_text("\n".join(text))
    with pytest.raises(WaveformError):
        model_bench.read_table(tmp_path / "openloop.dat", ("v(vout)",))


class FakeRuns:
    """Stands in for spice.prepare and spice.run, writing openloop.dat from a rectifier of known current."""

    def __init__(self, tau=0.1e-6):
        self.tau = tau
        self.params = {}

    @staticmethod
    def current(vout):
        return 22e-3 - 30e-3 * (vout - 2.6)

    def prepare(self, deck, folder, params):
        assert deck == "benches/openloop.sp"
        Path(folder).mkdir(parents=True, exist_ok=True)
        self.params[Path(folder).name] = params
        return Path(folder)

    def run(self, folder):
        params = self.params[Path(folder).name]
        dwell, hold, levels = params["dwell"], params["hold"], params["levels"]
        times = np.linspace(0, levels * dwell, int(levels * dwell / 0.1e-9) + 1)
        phase = np.minimum((times // dwell).astype(int), levels - 1)
        target = np.array([params[f"vout{k + 1}"] for k in range(3)])[phase]
        cut = ((times - phase * dwell) <= hold).astype(float)
        # held: the servo's current meets the rectifier's and the load's, and vout sits just under target
        rload = params["rload"]
        held = (10 * target + 22e-3 + 30e-3 * 2.6) / (10 + 1 / rload + 30e-3)
        balance = (22e-3 + 30e-3 * 2.6) / (1 / rload + 30e-3)
        free = balance + (target - balance) * np.exp(-np.maximum(times - hold, 0) / self.tau)
        vout = np.where(cut > 0.5, held, free)
        vctl = np.full(len(times), params["vctl_start"])
        write_table(Path(folder) / "openloop.dat", openloop_table(times, vout, target, cut, vctl, params["vea1"]))
        return {}, 1.0


def test_held_pair_and_sweep_find_the_balance_of_a_known_rectifier(tmp_path, monkeypatch):
    fake = FakeRuns()
    monkeypatch.setattr(model_bench.spice, "prepare", fake.prepare)
    monkeypatch.setattr(model_bench.spice, "run", fake.run)
    low, high = model_bench.held_pair(tmp_path / "held_1", PLANT, 0.2, 2.6, 0.38)
    assert (fake.params["held_1"]["vout1"], fake.params["held_1"]["vout3"]) == (2.56, 2.64)
    assert low.current == pytest.approx(FakeRuns.current(low.vout), rel=1e-6)
    assert high.current == pytest.approx(FakeRuns.current(high.vout), rel=1e-6)
    start = model_bench.balance(low, high, 125.0)
    assert start / 125.0 == pytest.approx(FakeRuns.current(start), rel=1e-9)
    assert model_bench.trim_at(low, high, start) == pytest.approx(0.38)
    points, _ = model_bench.open_loop(tmp_path, PLANT, [0.2, 0.2, 0.2], [start, start + 0.02, start - 0.02],
                                      [0.38, 0.38, 0.38])
    assert [point[2] for point in points] == pytest.approx([start] * 3, abs=1e-4)
    assert sorted(fake.params) == ["held_1", "level_1", "level_2", "level_3"]


def test_sweep_fails_on_a_level_still_moving(tmp_path, monkeypatch):
    fake = FakeRuns(tau=2e-6)
    monkeypatch.setattr(model_bench.spice, "prepare", fake.prepare)
    monkeypatch.setattr(model_bench.spice, "run", fake.run)
    with pytest.raises(model_bench.spice.SimulationError, match="point 2 has not settled"):
        model_bench.open_loop(tmp_path, PLANT, [0.2, 0.2], [2.63, 2.75], [0.38, 0.38])


def test_parallel_keeps_the_order_and_the_limit_and_passes_errors_on():
    lock, active, most = threading.Lock(), [0], [0]

    def job(value):
        with lock:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.01)
        with lock:
            active[0] -= 1
        return value

    assert model_bench.parallel([partial(job, k) for k in range(7)]) == list(range(7))
    assert most[0] <= model_bench.PARALLEL

    def broken():
        raise model_bench.spice.SimulationError("stopped")

    with pytest.raises(model_bench.spice.SimulationError, match="stopped"):
        model_bench.parallel([partial(job, 1), broken, partial(job, 2)])


@pytest.mark.parametrize("vout,vea", [(2.5, 0.15), (2.6, 0.25), (2.75, 0.4)])
def test_release_falls_midway_between_two_packets(vout, vea):
    half = 0.5 / PLANT.carrier
    hold = model_bench.release_time(PLANT, vout, vea)
    start, length = PLANT.conduction(vout, vea)
    phase = hold % half
    assert (phase - start - length) % half == pytest.approx((start - phase) % half, rel=1e-9)
    assert abs(hold - model_bench.SWEEP_HOLD) <= half / 2


def test_model_step_must_run_past_its_lowest_point(tmp_path):
    """The model turns about 2.6 us after the step, so a record to 1.9 us fails and one to 5 us holds the turn."""
    start = PLANT.vbase - 0.005
    with pytest.raises(WaveformError, match="lowest point"):
        loadstep.step(model_bench.model_step_run(tmp_path / "short", PLANT, AMP, start, 1.9e-6))
    figures = loadstep.step(model_bench.model_step_run(tmp_path / "long", PLANT, AMP, start, 5e-6))
    assert 1.5 < figures["lowest_us"] < 3.5
    assert figures["recovered_mv"] > 0
