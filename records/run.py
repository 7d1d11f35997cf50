"""Long whole-circuit records at tt, ss_cold and ff_hot"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from ocarect import runs  # noqa: E402
from ocarect.waveform import WaveformError  # noqa: E402

CONFIG = "records/ocarectifier.toml"
OUT = Path("build/records")
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Each record: bench, its parameters, and the figures that its table shows
RECORDS = {
    "step": (["--at", "amp=3.0", "--at", "record=12e-6"],
             ["undershoot_mv", "lowest_us", "recovered_mv", "settle_us"]),
    "release": (["--at", "amp=3.0", "--at", "record=8e-6"],
                ["overshoot_mv", "vout_peak_v", "peak_us", "vea_low_v", "stopped_us"]),
    "light_long": (["--at", "amp=3.0"],
                   ["packets", "last_burst_packet_us", "late_packets", "packet_rate_per_us", "interval_min_us",
                    "interval_median_us", "interval_max_us", "vout_mean_v", "from_balance_mv", "ripple_mv",
                    "loss_mw", "eff_pct"]),
}


def folder(bench, corner):
    return OUT / f"{bench}_{corner}"


def table(bench, shown):
    """The markdown table of one record over the corners, and the runs that gave no figures."""
    lines = ["| Corner | " + " | ".join(shown) + " | CPU (s) | Commit |", "|---" * (len(shown) + 3) + "|"]
    missing = []
    for corner in CORNERS:
        out = folder(bench, corner)
        try:
            values, problems = runs.figures(runs.point_folder(out, bench) / "post.log")
            record = runs.provenance(out)
            if problems or any(name not in values for name in shown):
                raise WaveformError("; ".join(problems) or "figures missing")
        except WaveformError as error:
            lines.append(f"| {corner} | no figures: {error} |")
            missing.append(f"{bench} at {corner}: {error}")
            continue
        commit = record["commit"][:7] + ("" if record["clean"] else "+")
        lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.4g}" for name in shown)
                     + f" | {record['cpu_s']:.0f} | {commit} |")
    return lines, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", help=f"records to run, of {', '.join(RECORDS)} (default all)")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/records")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time (default 3)")
    arguments = parser.parse_args()
    chosen = arguments.records or list(RECORDS)
    unknown = [name for name in chosen if name not in RECORDS]
    if unknown:
        parser.error(f"no record named {', '.join(unknown)}")
    if not arguments.reuse:
        jobs = [(folder(bench, corner), [CONFIG, bench, "--corner", corner, *RECORDS[bench][0]])
                for bench in chosen for corner in CORNERS]
        runs.run_all(jobs, arguments.jobs)
    lines, missing = [], []
    for bench in chosen:
        rows, absent = table(bench, RECORDS[bench][1])
        lines += [f"### {bench}", "", *rows, ""]
        missing += absent
    (OUT / "records.md").write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"records: table in {OUT / 'records.md'}")
    for line in missing:
        print(f"records: no figures from {line}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
