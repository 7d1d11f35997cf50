"""Datasheet runs at the typical corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from ocarect import losses, runs  # noqa: E402
from ocarect.waveform import WaveformError  # noqa: E402

CONFIG = "curves/ocarectifier.toml"
OUT = Path("build/curves")
AMPLITUDES = [3.0, 3.3, 3.4]
LOADS = [40e-6, 0.3e-3, 1e-3, 3e-3, 10e-3]


def label(load):
    return f"{load * 1e3:g}m" if load >= 1e-3 else f"{load * 1e6:g}u"


def curve_folder(amplitude, load):
    return OUT / f"curve_{amplitude:.1f}_{label(load)}".replace(".", "v", 1)


def curve_row(amplitude, load):
    """A table row for one point, and the point's failure or None."""
    out = curve_folder(amplitude, load)
    cells = [f"{amplitude:.1f}", f"{load * 1e3:g}"]
    try:
        point = runs.point_folder(out, "curve")
        values, problems = runs.figures(point / "post.log")
        record = runs.provenance(out)
        start = runs.printed(point / "run.log", "vea_curve_v") or runs.printed(point / "run.log", "vea_start_v")
        failed = [line for line in problems if line.startswith("Error:")]
        if failed or "settled" not in values:
            raise WaveformError(failed[0] if failed else f"{point / 'post.log'}: no figures")
    except (WaveformError, KeyError) as error:
        return cells + ["", "", "", "", "", "", "", "", f"no figures: {error}", "", ""], f"{out.name}: {error}"
    efficiency = f"{values['eff_pct']:.1f}" if values["packets"] else "none"
    settled = "yes" if values["settled"] else "no: " + "; ".join(line.split(": ", 1)[1] for line in problems)
    cells += [f"{values['vout_v']:.4f}", f"{values['iout_ma']:.3f}", f"{values['packets']:g}", efficiency,
              f"{values['loss_mw']:.3f}", f"{values['pctrl_uw']:.0f}", f"{values['drift_mv']:+.2f}",
              f"{start:.4f}" if start is not None else "", settled, f"{values['cpu_s']:.0f}", f"{record['cpu_s']:.0f}"]
    return cells, None


def curves(arguments):
    points = [(amplitude, load) for amplitude in AMPLITUDES for load in LOADS]
    if not arguments.reuse:
        jobs = [(curve_folder(amplitude, load),
                 [CONFIG, "curve", "--corner", "tt", "--at", f"amp={amplitude}", "--at", f"iload={load:g}"])
                for amplitude, load in points]
        runs.run_all(jobs, arguments.jobs)
    header = ["Amplitude (V)", "Load (mA)", "VOUT (V)", "Current out (mA)", "Packets", "Efficiency (%)",
              "Loss (mW)", "Control (uW)", "Drift (mV)", "Start vea (V)", "Settled", "Transient CPU (s)",
              "Run CPU (s)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    failures = []
    for amplitude, load in points:
        cells, failure = curve_row(amplitude, load)
        lines.append("| " + " | ".join(cells) + " |")
        failures += [failure] if failure else []
    write_table(OUT / "curves.md", lines)
    for failure in failures:
        print(f"curves: no figures from {failure}")
    return 1 if failures else 0


def losses_split(arguments):
    out = OUT / ("losses_3v3_10m_schematic" if arguments.schematic else "losses_3v3_10m")
    if not arguments.reuse:
        runs.run_all([(out, [CONFIG, "losses", "--corner", "tt", "--at", "amp=3.3", "--at", "iload=10e-3",
                        *(["--schematic"] if arguments.schematic else [])])], 1)
    try:
        values, problems = runs.figures(runs.point_folder(out, "losses") / "command.log")
        record = runs.provenance(out)
        total = values["pins_mw"]
        rows = [(name, values[f"{key}_mw"]) for key, name, _, _ in losses.CLASSES]
    except (WaveformError, KeyError) as error:
        print(f"losses: no figures from {out}: {error}")
        return 1
    lines = ["| Class | Loss (mW) | Share (%) |", "|---|---|---|"]
    lines += [f"| {name} | {watts:.3f} | {100 * watts / total:.1f} |" for name, watts in rows]
    lines += [f"| Control blocks in all | {values['control_mw']:.3f} | {100 * values['control_mw'] / total:.1f} |",
              f"| Sum of the classes | {values['sum_mw']:.3f} | {100 * values['sum_mw'] / total:.1f} |",
              f"| Loss at the pins | {total:.3f} | 100.0 |"]
    write_table(out.with_name(out.name + ".md"), lines)
    print(f"losses: {runs.caption(out, 'losses')}")
    print(f"losses: VOUT {values['vout_v']:.4f} V, efficiency {values['eff_pct']:.1f} %, the classes differ from the "
          f"pins by {values['sum_error_pct']:+.2f} %, the stage's devices from its pins by "
          f"{values['stage_error_pct']:+.2f} %, {values['cpu_s']:.0f} s transient CPU, {record['cpu_s']:.0f} s in all")
    for line in problems:
        print(f"losses: {line}")
    return 1 if problems else 0


def step(arguments):
    """The load step at 3.0 V, signoff's own bench."""
    out = OUT / "step_3v0"
    if not arguments.reuse:
        runs.run_all([(out, ["signoff/ocarectifier.toml", "step", "--corner", "tt", "--at", "amp=3.0"])], 1)
    try:
        values, problems = runs.figures(runs.point_folder(out, "step") / "post.log")
        record = runs.provenance(out)
        if problems or "undershoot_mv" not in values:
            raise WaveformError("; ".join(problems) or "no figures")
    except WaveformError as error:
        print(f"step: no figures from {out}: {error}")
        return 1
    print(f"step: {runs.caption(out, 'step')}")
    print(f"step: undershoot {values['undershoot_mv']:.1f} mV at {values['lowest_us']:.2f} us after the step, "
          f"{values['recovered_mv']:.2f} mV back by the end, settling {values['settle_us']:.2f} us, "
          f"{values['cpu_s']:.0f} s transient CPU, {record['cpu_s']:.0f} s in all")
    return 0


def model_runs(arguments):
    """The model benches at tt, for the datasheet's model plots."""
    out = Path("build/model")
    if not arguments.reuse:
        runs.run_all([(out / "loop", ["signoff/ocarectifier.toml", "model_loop", "--corner", "tt"]),
                 (out / "step", ["signoff/ocarectifier.toml", "model_step", "--corner", "tt"])], 2)
    for name, bench in (("loop", "model_loop"), ("step", "model_step")):
        try:
            values, _ = runs.figures(runs.point_folder(out / name, bench) / "command.log")
        except WaveformError as error:
            print(f"model: no figures from {out / name}: {error}")
            return 1
        print(f"model: {runs.caption(out / name, bench)}: " + ", ".join(f"{key} {value:g}" for key, value in values.items()))
    return 0


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"curves: table in {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["curves", "losses", "step", "model"])
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/curves")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--schematic", action="store_true", help="losses on the schematic power stage")
    arguments = parser.parse_args()
    actions = {"curves": curves, "losses": losses_split, "step": step, "model": model_runs}
    sys.exit(actions[arguments.what](arguments))


if __name__ == "__main__":
    main()
