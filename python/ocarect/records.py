"""Figures of the long whole-circuit records, printed as name = value after each ngspice run."""

import re
import sys

import numpy as np

from . import measure, post
from .post import LOGIC
from .waveform import WaveformError, average, read_binary_raw, window

LIGHT_COLUMNS = ["v(vout)", "v(rfa)", "v(rfb)", "i(vpina)", "i(vpinb)", "v(vdd)", "i(vdd)", "i(vload)", "i(vpout)",
                 "v(xdut.ca)", "v(xdut.cb)", "v(xdut.ga)", "v(xdut.gb)", "v(xdut.vea)", "v(xdut.xsaw.vctl)"]
SETTLED_SHARE = 0.5  # the light-load figures are taken over the last half of the record
FEWEST_PACKETS = 3  # packets that the last half must hold for a rate


def printed(log, name):
    """The last value printed as 'name = value' in an ngspice log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M) if log.is_file() else []
    if not found:
        raise WaveformError(f"{log}: {name} was not printed")
    return float(found[-1])


def light_long(folder):
    """40 uA over a long record: the packets, and VOUT, ripple and loss over the record's last half.

    The balance is the level at which the error amplifier balances, found by the level search; the loss counts the
    energy that the output capacitor takes or gives as output.
    """
    table = read_binary_raw(folder / "light_long.raw", LIGHT_COLUMNS)
    time = table["time"]
    level = LOGIC * float(np.median(table["v(vdd)"]))
    found = measure.half_cycles(time, [table["v(xdut.ca)"], table["v(xdut.cb)"]],
                                [table["v(xdut.ga)"], table["v(xdut.gb)"]], level)
    packets = np.array([start for start, conducted, _ in found if conducted])
    if not len(packets):
        raise WaveformError("the record holds no packet")
    starts = measure.edges(time, table["v(xdut.ca)"], level)
    begin = time[0] + (1 - SETTLED_SHARE) * (time[-1] - time[0])
    starts = starts[starts >= begin]
    if len(starts) < 3:
        raise WaveformError("the record's last half holds too few carrier periods")
    late = packets[packets >= starts[0]]
    if len(late) < FEWEST_PACKETS:
        raise WaveformError(f"the record's last half holds {len(late)} packets, fewer than {FEWEST_PACKETS}")
    part = window(table, starts[0], starts[-1])
    span = part["time"][-1] - part["time"][0]
    vout = part["v(vout)"]
    pins = [(part["v(rfa)"], part["i(vpina)"]), (part["v(rfb)"], part["i(vpinb)"])]
    power_in, power_out = measure.power_balance(part["time"], pins, part["v(vdd)"], -part["i(vdd)"], vout,
                                                part["i(vpout)"])
    intervals = np.diff(late)
    balance = printed(folder / "run.log", "level_v")
    mean = average(part["time"], vout)
    return {
        "packets": len(packets),
        "first_packet_us": 1e6 * packets[0],
        "last_burst_packet_us": 1e6 * burst_end(packets),
        "late_packets": len(late),
        "packet_rate_per_us": 1e-6 * len(late) / span,
        "interval_min_us": 1e6 * intervals.min(),
        "interval_median_us": 1e6 * float(np.median(intervals)),
        "interval_max_us": 1e6 * intervals.max(),
        "vout_mean_v": mean,
        "vout_balance_v": balance,
        "from_balance_mv": 1e3 * (mean - balance),
        "ripple_mv": 1e3 * (vout.max() - vout.min()),
        "iout_ma": 1e3 * average(part["time"], part["i(vpout)"]),
        "loss_mw": 1e3 * (power_in - power_out),
        "eff_pct": measure.efficiency(power_in, power_out),
        "vea_mean_v": average(part["time"], part["v(xdut.vea)"]),
    }


def burst_end(packets, gap=0.1e-6):
    """Time of the last packet of the opening burst: packets closer than gap to the one before."""
    end = packets[0]
    for start in packets[1:]:
        if start - end > gap:
            break
        end = start
    return end


BENCHES = {"light_long": light_long}


def main(argv):
    return post.main(argv, BENCHES, "ocarect.records")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
