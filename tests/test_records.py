"""The long records' figures against synthetic records with known answers."""

import numpy as np
import pytest

from ocarect import records
from ocarect.waveform import WaveformError
from test_losses import write_raw

CARRIER = 13.56e6
PERIOD = 1 / CARRIER


def clock(time, offset, width=14e-9, vdd=1.2):
    phase = np.mod(time - offset, PERIOD)
    return vdd * np.clip(np.minimum(phase / 0.2e-9, (width - phase) / 0.2e-9), 0, 1)


def light_record(path, packets_a, length=40 * PERIOD):
    """A 40 uA record: A conducts in the periods listed, each packet adds 0.2 mV, the load takes 40 uA from 1 uF.

    The pins take 1 mW, the control 0.3 mW at 1.2 V; 2.5 V at 40 uA leaves the vout pin on average.
    """
    time = np.arange(0, length, 0.05e-9)
    ca, cb = clock(time, 0.0), clock(time, PERIOD / 2)
    ga = np.zeros_like(time)
    for index in packets_a:
        inside = (time >= index * PERIOD) & (time < (index + 1) * PERIOD)
        ga += clock(time, 0.5e-9, width=4e-9) * inside
    wave = np.sin(2 * np.pi * CARRIER * time + np.pi / 4)
    columns = {"time": time, "v(vout)": 2.5 + 1e-4 * np.sin(2 * np.pi * time / length),
               "v(rfa)": 1.65 + 1.65 * wave, "v(rfb)": 1.65 - 1.65 * wave,
               "i(vpina)": 1e-3 / 1.65 * wave, "i(vpinb)": -1e-3 / 1.65 * wave,
               "v(vdd)": np.full_like(time, 1.2), "i(vdd)": np.full_like(time, -0.25e-3),
               "i(vload)": np.full_like(time, 40e-6), "i(vpout)": np.full_like(time, 40e-6),
               "v(xdut.ca)": ca, "v(xdut.cb)": cb, "v(xdut.ga)": ga, "v(xdut.gb)": np.zeros_like(time),
               "v(xdut.vea)": np.full_like(time, 0.115), "v(xdut.xsaw.vctl)": np.full_like(time, 0.45)}
    names = list(columns)
    write_raw(path / "light_long.raw", names, np.column_stack([columns[name] for name in names]))
    (path / "run.log").write_text("level_v = 2.4995\nTransient analysis time = 100\n")


def test_light_long_known_record(tmp_path):
    """A burst in periods 0 to 2, then a packet in periods 22, 26, 31 and 38: three intervals in the last half."""
    light_record(tmp_path, [0, 1, 2, 22, 26, 31, 38])
    figures = records.light_long(tmp_path)
    assert figures["packets"] == 7
    assert figures["last_burst_packet_us"] == pytest.approx(1e6 * (2 * PERIOD), abs=2e-3)
    assert figures["late_packets"] == 4
    assert figures["interval_min_us"] == pytest.approx(1e6 * 4 * PERIOD, abs=2e-3)
    assert figures["interval_max_us"] == pytest.approx(1e6 * 7 * PERIOD, abs=2e-3)
    assert figures["interval_median_us"] == pytest.approx(1e6 * 5 * PERIOD, abs=2e-3)
    assert figures["vout_balance_v"] == 2.4995
    sine = -(np.cos(2 * np.pi * 39 / 40) - np.cos(2 * np.pi * 20 / 40)) / (2 * np.pi * 19 / 40)
    assert figures["from_balance_mv"] == pytest.approx(0.5 + 0.1 * sine, abs=0.005)
    assert figures["loss_mw"] == pytest.approx(1.0 + 0.3 - 2.5 * 0.04, abs=2e-3)


def test_light_long_too_few_late_packets_fails(tmp_path):
    light_record(tmp_path, [0, 1, 2, 30])
    with pytest.raises(WaveformError, match="holds 1 packets"):
        records.light_long(tmp_path)


def test_light_long_without_packet_or_level_fails(tmp_path):
    light_record(tmp_path, [])
    with pytest.raises(WaveformError, match="no packet"):
        records.light_long(tmp_path)
    light_record(tmp_path, [0, 22, 26, 31])
    (tmp_path / "run.log").write_text("Transient analysis time = 100\n")
    with pytest.raises(WaveformError, match="level_v was not printed"):
        records.light_long(tmp_path)
