"""Finished signoff sim runs, read back from their folders"""

import json
import os
import re
import subprocess
import time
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


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, check=True).stdout.strip()
    return head, not changes


def run_all(jobs, parallel):
    """Run each (out folder, signoff sim arguments), parallel at a time, and record commit and CPU in each folder.

    The arguments name the configuration, the bench, the corner and the parameters; every run has no mismatch.
    """
    head, clean = commit()
    if not clean:
        print(f"runs: the work tree differs from commit {head[:7]}, so the runs record that")
    waiting, running = list(jobs), {}
    while waiting or running:
        while waiting and len(running) < parallel:
            out, arguments = waiting.pop(0)
            command = ["signoff", "sim", *arguments, "--samples", "0", "--out", str(out)]
            out.parent.mkdir(parents=True, exist_ok=True)
            log = open(out.with_suffix(".log"), "w")
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (out, command, log, time.monotonic())
            print(f"runs: started {out.name}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        out, command, log, start = running.pop(pid)
        log.close()
        record = {"commit": head, "clean": clean, "command": " ".join(command),
                  "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.monotonic() - start, 1),
                  "exit": os.waitstatus_to_exitcode(status)}
        out.mkdir(exist_ok=True)
        (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"runs: {out.name} done, exit {record['exit']}, {record['cpu_s']:g} s CPU", flush=True)
