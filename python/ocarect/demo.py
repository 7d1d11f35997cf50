"""Demo summary of one bench at one condition."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), (.*)$")


def rows(config):
    """Every [[spec]] of a configuration and of the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += rows(name)
    return found + data.get("spec", [])


def applies(row, bench, corner, condition):
    """Whether a row is judged at this bench, corner and condition ({name: value}) without mismatch."""
    if not row["figure"].startswith(bench + ".") or row.get("samples") or corner not in row.get("corners", [corner]):
        return False
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if name not in condition or not any(math.isclose(value, condition[name], rel_tol=1e-9) for value in values):
            return False
    return True


def figures_of(line, bench):
    """{name: text} from signoff's line of a bench's figures ('reg tt ...: vout_v=2.5065, eff_pct=82.4'), or None."""
    head, colon, tail = line.partition(": ")
    if not colon or not head.startswith(bench + " "):
        return None
    pairs = [pair.split("=", 1) for pair in tail.split(", ")]
    if not all(len(pair) == 2 for pair in pairs):
        return None
    return dict(pairs)


def summary(lines, specs, bench, corner, condition, needed=()):
    """(lines to print, problems): the bench's figures and its rows that apply here; what is missing or missed."""
    wanted = {row["name"]: row for row in specs if applies(row, bench, corner, condition)}
    shown, figures, verdicts = [], {}, {}
    for line in lines:
        row = ROW.match(line)
        if row:
            if row[1] in wanted:
                verdicts[row[1]] = row[2]
                shown.append(line)
            continue
        found = figures_of(line, bench)
        if found is not None:
            figures.update(found)
        shown.append(line)

    # Check figures, then verdicts
    problems = [f"no {name} in the output" for name in needed if name not in figures]
    for name, row in wanted.items():
        figure = row["figure"].split(".", 1)[1]
        if figure not in figures:
            problems.append(f"no {figure} in the output, for row {name}")
        elif name not in verdicts:
            problems.append(f"no verdict for row {name}")
        elif not verdicts[name].startswith("met") and not row.get("stretch"):
            problems.append(f"row {name} {verdicts[name]}")
    return shown, problems


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m ocarect.demo")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("log", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE, as given to signoff sim")
    parser.add_argument("--figure", action="append", default=[], help="a figure that must be printed")
    options = parser.parse_args(argv)
    condition = {name: float(value) for name, value in (at.split("=", 1) for at in options.at)}
    if not options.log.is_file():
        print(f"demo: {options.log} is missing, so signoff sim did not run")
        return 1
    lines = options.log.read_text(errors="replace").splitlines()
    shown, problems = summary(lines, rows(options.config), options.bench, options.corner, condition, options.figure)
    print("\n".join(shown))
    for problem in problems:
        print(f"demo: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
