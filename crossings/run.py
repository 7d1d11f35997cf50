"""Block benches at the crossing corners"""

import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/ocarectifier.toml")
OUT = Path("build/crossings")


def read_table(path):
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unreadable line: {line}")
        about, _limit, worst, _unit, _where, _least, _greatest, status = cells
        rows[about] = (worst, status)
    return rows


def budget(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f"at least {spec['min']}")
    if "max" in spec:
        bounds.append(f"at most {spec['max']}")
    return ", ".join(bounds) + f" {spec.get('unit', '')}".rstrip()


def main():
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    specs = config["spec"]
    OUT.mkdir(parents=True, exist_ok=True)

    # Run every bench at one corner a call, two simulations at a time
    results = {}
    for corner in corners:
        print(f"crossings: {len(benches)} benches at {corner}", flush=True)
        folder = OUT / corner
        command = ["signoff", "sim", str(CONFIG), *benches, "--corner", corner,
                   "--samples", "0", "-j", "2", "--out", str(folder)]
        run = subprocess.run(command, capture_output=True, text=True)
        (OUT / f"{corner}.log").write_text(run.stdout + run.stderr)
        table = folder / "spec" / "table.md"
        if not table.exists():
            print(run.stdout + run.stderr)
            sys.exit(f"crossings: no table from signoff sim at {corner} (exit {run.returncode})")
        results[corner] = read_table(table)

    # Fail on every row that has no figure at some corner
    failures = []
    for spec in specs:
        for corner in corners:
            worst, status = results[corner].get(spec["about"], ("", "absent from the table"))
            if not (status.startswith("met") or status.startswith("missed")):
                failures.append(f"{spec['name']} at {corner}: {status}")

    # Write the table, each cell the worst figure and its verdict
    lines = ["| Bench | Figure | Budget | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for spec in specs:
        bench, figure = spec["figure"].split(".", 1)
        cells = []
        for corner in corners:
            worst, status = results[corner].get(spec["about"], ("", "absent"))
            verdict = status.split(" on ")[0]
            cells.append(f"{worst} {verdict}".strip())
        lines.append(f"| {bench} | {figure} | {budget(spec)} | " + " | ".join(cells) + " |")
    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"crossings: table in {OUT / 'table.md'}")

    if failures:
        for failure in failures:
            print(f"crossings: no figure, {failure}")
        sys.exit(1)


if __name__ == "__main__":
    main()
