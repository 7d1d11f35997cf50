"""Largest voltage between any two terminals of any device, from an ngspice run."""

import itertools
import re
from pathlib import Path

import numpy as np

from .waveform import WaveformError

# listing lines of the expanded deck: "  224 : n.xdut.xm1.nsg13_hv_nmos a b 0 0 model w=..."
_DEVICE = re.compile(r"^\s*\d+\s*:\s*([a-z])\.(\S+)\s+(.*)$", re.I)
_TERMINALS = {"n": 4, "m": 4, "r": 2, "c": 2, "d": 2}


def devices(listing, scope="xdut."):
    """{device name: [terminal nodes]} for every device inside scope, from the text of `listing e`.

    A resistor of the r3_cmc kind lists four nodes (both ends, the body and a thermal node); the
    thermal node is no voltage and is left out.
    """
    found = {}
    for line in listing.splitlines():
        match = _DEVICE.match(line)
        if not match or not match[2].lower().startswith(scope):
            continue
        letter, words = match[1].lower(), match[3].split()
        if letter not in _TERMINALS:
            continue
        nodes = words[:_TERMINALS[letter]]
        if letter == "n":
            model = next((index for index, word in enumerate(words) if ":" in word), None)
            if model is None:
                raise WaveformError(f"no model on device line: {line.strip()[:120]}")
            nodes = [node for node in words[:model] if not node.lower().endswith(".dt")]
        if len(nodes) < 2 or any("=" in node or ":" in node for node in nodes):
            raise WaveformError(f"unreadable device line: {line.strip()[:120]}")
        found[match[2].lower()] = [node.lower() for node in nodes]
    if not found:
        raise WaveformError(f"the listing holds no device under {scope}")
    return found


def read_raw(path):
    """{vector name: array} from an ASCII ngspice raw file of one transient."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")
    text = path.read_text(errors="replace")
    head, _, body = text.partition("\nValues:\n")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not body or not count or not points:
        raise WaveformError(f"{path}: not an ASCII raw file")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("\nVariables:")[1], re.M)
    count, points = int(count[1]), int(points[1])
    try:
        numbers = np.array([float(word) for word in body.split()])
    except ValueError:
        raise WaveformError(f"{path}: unreadable values") from None
    if len(names) != count or points < 2 or len(numbers) != points * (count + 1):
        raise WaveformError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
    table = numbers.reshape(points, count + 1)[:, 1:]
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def worst_pair(terminals, voltages):
    """(volts, device, node, node) of the largest |v(a) - v(b)| over the terminal pairs of every device."""
    def wave(node):
        if node in ("0", "gnd"):
            return 0.0
        key = f"v({node})"
        if key not in voltages:
            raise WaveformError(f"no saved voltage for node {node}")
        return voltages[key]

    worst = (-1.0, "", "", "")
    for name, nodes in terminals.items():
        for first, second in itertools.combinations(dict.fromkeys(nodes), 2):
            volts = float(np.max(np.abs(np.asarray(wave(first)) - wave(second))))
            if volts > worst[0]:
                worst = (volts, name, first, second)
    return worst
