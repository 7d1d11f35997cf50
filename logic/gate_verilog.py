#!/usr/bin/env python3
"""Verilog of the ocarect_gate subcircuit, on the kit's cell models, for a gate-level run of the testbench."""

import argparse
import os
import re
import sys
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = {"VDD", "VSS"}


def fail(message):
    sys.exit(f"gate_verilog: {message}")


def subckt_lines(path, name):
    """The lines of one subcircuit, continuations joined."""
    lines, inside, found = [], False, False
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = found = True
        if inside:
            lines.append(words)
        if inside and words[0].lower() == ".ends":
            inside = False
    if not found:
        fail(f"{path} holds no subcircuit {name}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="SPICE file that holds ocarect_gate")
    parser.add_argument("output", type=Path, help="Verilog file to write")
    arguments = parser.parse_args()

    orders = {}
    for line in (STDCELL / "spice/sg13g2_stdcell.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1].lower()] = words[2:]

    lines = subckt_lines(arguments.netlist, "ocarect_gate")
    ports = [port for port in lines[0][2:] if port.lower() not in ("vdd", "vss")]
    body, nets, cells = [], set(), 0
    for words in lines[1:-1]:
        if words[0][0].lower() != "x":
            continue
        cell = words[-1].lower()
        if cell not in orders:
            fail(f"{words[0]} is a {cell}, which is no kit cell")
        pins = orders[cell]
        terminals = words[1:-1]
        if len(pins) != len(terminals):
            fail(f"{words[0]} has {len(terminals)} terminals and {cell} has {len(pins)}")
        connections = [f".{pin}({net})" for pin, net in zip(pins, terminals) if pin not in SUPPLIES]
        nets |= {net for pin, net in zip(pins, terminals) if pin not in SUPPLIES}
        body.append(f"    {cell} {words[0]} ({', '.join(connections)});")
        cells += 1

    directions = {"ga": "output", "gb": "output", "saw_rst": "output"}
    text = ["// Gating from the kit-cell netlist, written by logic/gate_verilog.py", "",
            f"module ocarect_gate ({', '.join(ports)});"]
    text += [f"    {directions.get(port, 'input')} wire {port};" for port in ports]
    text += [f"    wire {net};" for net in sorted(nets - set(ports))]
    text += body + ["endmodule"]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(text) + "\n")
    print(f"gate_verilog: {cells} kit cells from {arguments.netlist}")


if __name__ == "__main__":
    main()
