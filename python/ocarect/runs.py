"""Finished signoff sim runs, read back from their folders"""

import json
import re
from pathlib import Path

from .waveform import WaveformError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def point_folder(out, bench):
    """The one point folder of bench under a signoff sim --out folder."""
    found = sorted(Path(out, "spec", bench).glob("*/"))
    if len(found) != 1:
        raise WaveformError(f"{out}: {len(found)} runs of bench {bench}, not one (was it run?)")
    return found[0]


def figures(path):
    """({name: value}, [problem lines]) from what a post or command script printed."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such log, so the run did not finish")
    values, problems = {}, []
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise WaveformError(f"{path}: unreadable figure line: {line}") from None
        elif line.startswith(("Error:", "unsettled:")):
            problems.append(line)
    return values, problems


def printed(path, name):
    """The last value that ngspice printed under name in a run log, or None."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", Path(path).read_text(errors="replace"))
    return float(found[-1]) if found else None


def netlist(point):
    """'extracted' or 'schematic': how the power stage was simulated in a point folder."""
    cells = Path(point, "cells.spice")
    if not cells.is_file():
        raise WaveformError(f"{cells}: missing, so the simulated netlist is unknown")
    text = cells.read_text(errors="replace")
    if "\n.subckt power_stage " not in text:
        raise WaveformError(f"{cells}: holds no power stage")
    return "extracted" if re.search(r"(?m)^\* power_stage, extracted\b", text) else "schematic"


def provenance(out):
    """What the driver recorded of a run: commit, clean, command, cpu_s, wall_s, exit."""
    path = Path(out, "run.json")
    if not path.is_file():
        raise WaveformError(f"{path}: missing, so the run's commit is unknown")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None


def caption(out, bench, corner="tt"):
    """One line naming a run: folder, commit, corner and netlist of the power stage."""
    record = provenance(out)
    commit = record["commit"][:7] + ("" if record["clean"] else " with uncommitted changes")
    return f"{out} (commit {commit}, {corner}, {netlist(point_folder(out, bench))} power stage)"
