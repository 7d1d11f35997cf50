# Merge parallel fingers in an extracted netlist

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def joined_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or not MOS.match(words[5]):
            kept.append(("line", line))
            continue
        drain, gate, source, body, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        extra = {key: value for key, value in params.items() if key not in ("w", "l", "ng", "ad", "as", "pd", "ps")}
        if "m" in extra and number(extra["m"]) != 1:
            raise SystemExit(f"merge_fingers: {words[0]} has m={extra['m']}, which this script does not merge")

        # Swap drain and source into one order, and their junctions with them.
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, params["l"], drain, gate, source, body, tuple(sorted(extra.items())))
        if key not in groups:
            groups[key] = {"name": words[0], "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            kept.append(("mos", key))
        group = groups[key]
        group["w"] += number(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        for junction in ("ad", "as", "pd", "ps"):
            group[junction] += number(params.get(junction, "0"))

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, length, drain, gate, source, body, extra = item
        group = groups[item]
        words = [group["name"], drain, gate, source, body, model, f"w={group['w'] * 1e6:.6g}u", f"l={length}",
                 f"ng={group['ng']}", f"ad={group['ad']:.6g}", f"as={group['as']:.6g}", f"pd={group['pd']:.6g}",
                 f"ps={group['ps']:.6g}"]
        words += [f"{key}={value}" for key, value in extra]
        out.append(" ".join(words))
    return out, sum(1 for kind, _ in kept if kind == "mos")


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = joined_lines(source)
    fingers = sum(1 for line in lines if len(line.split()) > 5 and MOS.match(line.split()[5]))
    merged, count = merge(lines)
    with open(target, "w") as out:
        out.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} MOS fingers in {source} became {count} devices in {target}")


if __name__ == "__main__":
    main()
