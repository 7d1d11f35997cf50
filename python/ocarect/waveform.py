"""Waveform files written by the benches."""

import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short to measure."""


def read_table(path, needed=(), axis="time"):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into {name: array}.

    Names are lower case, as ngspice writes them. Every column in needed must be there. An AC file's frequency
    column is given as axis="frequency" and is returned under "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data")
    names = ["time" if name.lower() == axis else name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    table = {name: data[:, index] for index, name in enumerate(names)}
    check(table, needed, str(path))
    return table


def check(table, needed, where="waveform"):
    """Fail on a missing column, a non-finite value or a time axis that does not rise."""
    if "time" not in table:
        raise WaveformError(f"{where}: no time or frequency column")
    absent = [name for name in needed if name not in table]
    if absent:
        raise WaveformError(f"{where}: missing {', '.join(absent)}")
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{where}: {name} holds a value that is not a number")
    if len(table["time"]) < 3 or np.any(np.diff(table["time"]) <= 0):
        raise WaveformError(f"{where}: the time axis does not rise")


def window(table, start, stop):
    """The rows with start <= time <= stop."""
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if keep.sum() < 3:
        raise WaveformError(f"the window {start:g} to {stop:g} s holds fewer than three points")
    return {name: values[keep] for name, values in table.items()}


def average(time, values):
    """Time average by the trapezoid rule, for unevenly spaced points."""
    span = time[-1] - time[0]
    if span <= 0:
        raise WaveformError("an average over no time")
    return np.trapezoid(values, time) / span


def read_binary_raw(path, needed=()):
    """Read a binary ngspice raw file of one real transient into {name: array}.

    Names are lower case as ngspice writes them (v(node), i(source)), and the scale is named time.
    """
    names, values = raw_vectors(path)
    table = {name: values[:, index].copy() for index, name in enumerate(names)}
    table["time"] = table.pop(names[0])
    check(table, needed, str(path))
    return table


def read_operating_point(path):
    """{name: value} from a binary ngspice raw file of one operating point."""
    names, values = raw_vectors(path)
    if len(values) != 1:
        raise WaveformError(f"{path}: {len(values)} points, not the one of an operating point")
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: a value is not a number")
    return dict(zip(names, values[0].tolist()))


def raw_vectors(path):
    """(lower-case names, points x vectors array) of a binary ngspice raw file of real values."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise WaveformError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", text)
    points = re.search(r"No\. Points:\s*(\d+)", text)
    flags = re.search(r"Flags:\s*(\S+)", text)
    if not count or not points or not flags or flags[1].lower() != "real":
        raise WaveformError(f"{path}: no variable or point count of a real analysis")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", text.split("Variables:\n", 1)[-1], re.M)
    count, points = int(count[1]), int(points[1])
    if len(names) != count or len(body) != 8 * count * points:
        raise WaveformError(f"{path}: {len(body)} bytes for {points} points of {len(names)} of {count} vectors")
    return [name.lower() for name in names], np.frombuffer(body, dtype="<f8").reshape(points, count)
