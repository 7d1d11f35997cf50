# Power stage layout

import itertools
import math
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "power_stage.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "power_stage.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut between metal i and i + 1: layer, size, space, inset from the box that both metals cover
CUTS = [
    ("Via1", 0.19, 0.29, 0.05),
    ("Via2", 0.19, 0.29, 0.05),
    ("Via3", 0.19, 0.29, 0.05),
    ("Via4", 0.19, 0.29, 0.05),
    ("TopVia1", 0.42, 0.42, 0.42),
    ("TopVia2", 0.9, 1.06, 0.5),
]

FINGER = 10.0  # finger width of the power devices
ROW_PITCH = 14.0
UNITS = 60  # two-finger units in a row of a power array
ROWS = 4
SLOT_PITCH = 2.6  # Metal4 and Metal5 stripes over the power arrays
SLOT_WIDTH = 2.0

HEAVY = {"vss", "vmax", "rfa", "rfb", "vout", "gate_a", "gate_b", "gsela", "gselb"}


def nm(value):
    return int(round(value * 200.0)) * 5


def read_schematic(path):
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x") or "cparasitic" in line:
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = {"nets": plain[:-1], "model": plain[-1], **params}
    return devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cuts(self, level, x1, y1, x2, y2, inset_x=None, inset_y=None):
        layer, size, space, inset = CUTS[level]
        inset_x = inset if inset_x is None else inset_x
        inset_y = inset if inset_y is None else inset_y
        width, height = x2 - x1 - 2 * inset_x, y2 - y1 - 2 * inset_y
        across = int(math.floor((width - size) / (size + space) + 1e-6)) + 1
        up = int(math.floor((height - size) / (size + space) + 1e-6)) + 1
        if across < 1 or up < 1:
            raise ValueError(f"no room for {layer} in ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f})")
        left = (x1 + x2) / 2 - (across * size + (across - 1) * space) / 2
        bottom = (y1 + y2) / 2 - (up * size + (up - 1) * space) / 2
        for i in range(across):
            for j in range(up):
                x = nm(left + i * (size + space))
                y = nm(bottom + j * (size + space))
                self.cell.shapes(self.index[layer]).insert(pya.Box(x, y, x + nm(size), y + nm(size)))

    def stack(self, low, high, x1, y1, x2, y2):
        for level in range(low, high + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(level, x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, nm(x), nm(y)))

    def place(self, device, x, y, rotation=0):
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(rotation, False, nm(x), nm(y))))


class Library:
    def __init__(self, layout):
        self.layout = layout
        self.variants = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.variants[key] is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}")
        return self.variants[key]


# Power arrays

def power_array(canvas, library, kind, x0, y0, nets, slots, gate_trunks):
    pitch, length, pcell = (0.83, 0.45, "nmosHV") if kind == "n" else (0.78, 0.40, "pmosHV")
    unit = library.get(pcell, w="20u", l=f"{length}u", ng="2")
    xe = x0 + 2 * UNITS * pitch + 0.30
    stripes = {nets["outer"]: (0.0, 3.1), nets["a"]: (3.45, 6.55), nets["b"]: (6.9, FINGER)}
    top_left = x0 - 4.0 if gate_trunks else x0 - 0.5
    bottom_right = xe + 4.0 if gate_trunks else xe + 0.5

    for row in range(ROWS):
        y = y0 + row * ROW_PITCH
        first = row % 2

        # units, A and B alternating
        for k in range(UNITS):
            canvas.place(unit, x0 + 2 * k * pitch, y)
            left = x0 + 0.34 + 2 * k * pitch
            right = left + pitch + length
            if (k + first) % 2 == 0:
                bar, cut = (y + FINGER + 0.10, y + FINGER + 0.60), (y + FINGER + 0.33, y + FINGER + 0.49)
            else:
                bar, cut = (y - 0.60, y - 0.10), (y - 0.49, y - 0.33)
            canvas.box("GatPoly", left, bar[0], right, bar[1])
            for x in (left + length / 2, x0 + 0.15 + (2 * k + 1) * pitch, right - length / 2):
                canvas.box("Cont", x - 0.08, cut[0], x + 0.08, cut[1])

        # source and drain columns
        for j in range(2 * UNITS + 1):
            xc = x0 + 0.15 + j * pitch
            if j % 2 == 0:
                net = nets["outer"]
            else:
                net = nets["a"] if ((j - 1) // 2 + first) % 2 == 0 else nets["b"]
            for metal in ("Metal1", "Metal2"):
                canvas.box(metal, xc - 0.145, y, xc + 0.145, y + FINGER)
            canvas.cuts(0, xc - 0.145, y, xc + 0.145, y + FINGER)
            low, high = stripes[net]
            canvas.cuts(1, xc - 0.145, y + low, xc + 0.145, y + high)

        # Metal3 stripes
        for net, (low, high) in stripes.items():
            canvas.box("Metal3", x0, y + low, xe, y + high)

        # gate busses
        for x1, x2, y1, y2 in ((top_left, xe, y + FINGER + 0.27, y + FINGER + 1.27),
                               (x0 - 0.5, bottom_right, y - 1.27, y - 0.27)):
            canvas.box("Metal1", x1, y1, x2, y2)
            canvas.box("Metal2", x1, y1, x2, y2)
            canvas.cuts(0, x1, y1, x2, y2)

        # stripes down to the rows
        for x1, x2, net in slots:
            low, high = stripes[net]
            canvas.cuts(2, x1, y + low, x2, y + high)
            for bus_net, y1 in ((nets["gate_a"], y + FINGER + 0.27), (nets["gate_b"], y - 1.27)):
                if net == bus_net:
                    canvas.box("Metal3", x1, y1, x2, y1 + 1.0)
                    canvas.cuts(1, x1, y1, x2, y1 + 1.0)
                    canvas.cuts(2, x1, y1, x2, y1 + 1.0)

    # tap ring and tap rows
    tap = "ptap1" if kind == "n" else "ntap1"
    ring_left, ring_right = x0 - 7.0, xe + 7.0
    length_x = ring_right - ring_left
    stripe = library.get(tap, w=f"{length_x:.3f}u", l="1u")
    side = library.get(tap, w="1u", l=f"{ROW_PITCH - 1.0:.3f}u")
    for row in range(ROWS + 1):
        ys = y0 + row * ROW_PITCH - 2.5
        canvas.place(stripe, ring_left, ys)
        canvas.box("Metal1", ring_left + 0.08, ys + 0.03, ring_right - 0.08, ys + 0.97)
        if row < ROWS:
            canvas.place(side, ring_left, ys + 1.0)
            canvas.place(side, ring_right - 1.0, ys + 1.0)
        for x1, x2, net in slots:
            if net == nets["tap"]:
                canvas.stack(0, 3, x1, ys + 0.11, x2, ys + 0.89)
    bottom, top = y0 - 2.5, y0 + ROWS * ROW_PITCH - 1.5
    for x in (ring_left, ring_right - 1.0):
        canvas.box("Metal1", x + 0.08, bottom + 0.11, x + 0.92, top - 0.11)

    # wells and thick oxide
    canvas.box("ThickGateOx", ring_left - 2.0, bottom - 2.0, ring_right + 2.0, top + 2.0)
    if kind == "p":
        canvas.box("NWell", ring_left - 1.5, bottom - 1.5, ring_right + 1.5, top + 1.5)

    # gate trunks at the ends of the rows
    if gate_trunks:
        first_top = y0
        last_top = y0 + (ROWS - 1) * ROW_PITCH + FINGER + 1.27
        first_bottom = y0 - 1.27
        last_bottom = y0 + (ROWS - 1) * ROW_PITCH + FINGER
        for x1, y1, y2 in ((x0 - 4.0, first_top, last_top), (xe + 2.0, first_bottom, last_bottom)):
            canvas.box("Metal2", x1, y1, x1 + 2.0, y2)
            canvas.box("Metal3", x1, y1, x1 + 2.0, y2)
            canvas.cuts(1, x1, y1, x1 + 2.0, y2)
    return {"x0": x0, "xe": xe, "ring": (ring_left, ring_right), "bottom": bottom, "top": top + 1.0}


# Side blocks: rows of devices, a routing channel above each row, and Metal4 trunks at the right

def device_pins(canvas, library, device, x):
    """Place one MOS at x, row base 0; return its pins and the x where the next device may start."""
    model = device["model"]
    hv = "_hv_" in model
    pcell = ("nmosHV" if hv else "nmos") if "nmos" in model else ("pmosHV" if hv else "pmos")
    length = microns(device["l"])
    ng = int(device.get("ng", "1"))
    finger = microns(device["w"]) / ng
    pitch = length + 0.38
    canvas.place(library.get(pcell, w=device["w"], l=device["l"], ng=str(ng)), x, 0.0)
    drain, gate, source = device["nets"][:3]
    pins = []

    # columns, sources on the even ones
    for j in range(ng + 1):
        xc = x + 0.15 + j * pitch
        canvas.box("Metal1", xc - 0.145, 0.0, xc + 0.145, finger)
        canvas.cuts(0, xc - 0.145, 0.0, xc + 0.145, finger)
        pins.append((xc, 0.0, finger, source if j % 2 == 0 else drain))

    # gate strap and its pin right of the last column
    gx = x + 0.15 + ng * pitch + 0.55
    canvas.box("GatPoly", x + 0.34, finger + 0.10, gx + 0.15, finger + 0.60)
    canvas.box("Cont", gx - 0.08, finger + 0.33, gx + 0.08, finger + 0.49)
    canvas.box("Metal1", gx - 0.15, finger + 0.26, gx + 0.15, finger + 0.58)
    canvas.box("Via1", gx - 0.095, finger + 0.325, gx + 0.095, finger + 0.515)
    pins.append((gx, finger + 0.275, finger + 0.58, gate))
    return pins, gx + 1.35, finger


def resistor_pins(canvas, library, device, x):
    length = microns(device["l"])
    canvas.place(library.get("rhigh", w=device["w"], l=device["l"]), x, 0.5, rotation=3)
    pins = []
    for px, net in ((x - 0.28, device["nets"][0]), (x + length + 0.28, device["nets"][1])):
        canvas.box("Metal1", px - 0.145, 0.02, px + 0.145, 0.48)
        canvas.cuts(0, px - 0.145, 0.02, px + 0.145, 0.48)
        pins.append((px, 0.02, 0.48, net))
    return pins, x + length + 1.5, 0.5


def local_order(nets, below, above):
    """Order the local tracks so that no riser from the row below passes a dropper from the row above."""
    for order in itertools.permutations(nets):
        level = {net: rank for rank, net in enumerate(order)}
        if not any(net_b != net_a and abs(x_b - x_a) < 0.5 and level[net_b] > level[net_a]
                   for x_b, *_, net_b in below if net_b in level
                   for x_a, *_, net_a in above if net_a in level):
            return list(order)
    raise RuntimeError(f"no track order joins {', '.join(nets)} without crossing")


def side_block(layout, library, name, devices, rows, caps, trunk_order, local, bottom, top):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    placed = []
    base = bottom + 4.0

    # devices and taps of every row
    for names, tap_net in rows:
        row_cell = layout.create_cell(f"{name}_row{len(placed)}")
        row_canvas = Canvas(layout, row_cell)
        pins, x, tallest = [], 2.0, 0.0
        for device_name in names:
            device = devices[device_name]
            if device["model"] == "rhigh":
                found, x, height = resistor_pins(row_canvas, library, device, x + 0.5)
            else:
                found, x, height = device_pins(row_canvas, library, device, x)
            pins += found
            tallest = max(tallest, height)
        end = x - 0.35
        model = devices[names[0]]["model"]
        if tap_net:
            tap = "ntap1" if "pmos" in model else "ptap1"
            row_canvas.place(library.get(tap, w=f"{end:.3f}u", l="1u"), 0.0, -2.0)
            row_canvas.box("Metal1", 0.08, -1.89, end - 0.08, -1.11)
            row_canvas.cuts(0, 0.855, -1.89, 1.145, -1.11)
            pins.append((1.0, -1.89, -1.11, tap_net))
        if "_hv_" in model:
            row_canvas.box("ThickGateOx", -1.5, -3.5, end + 1.5, tallest + 0.9)
        if "pmos" in model:
            row_canvas.box("NWell", -1.0, -3.0, end + 1.0, tallest + 0.8)
        placed.append((row_cell, pins, tallest, end))

    # Local nets join two neighbouring rows through the channel between them and get no trunk.
    net_rows = {}
    for index, (_, pins, _, _) in enumerate(placed):
        for *_, net in pins:
            net_rows.setdefault(net, set()).add(index)
    local_row = {}
    for net in local:
        lower = min(net_rows[net])
        if net_rows[net] != {lower, lower + 1} or net in trunk_order:
            raise RuntimeError(f"{net} is not confined to two neighbouring rows")
        local_row[net] = lower

    # trunks
    width = max(end for *_, end in placed)
    trunk_nets = [net for net in net_rows
                  if (len(net_rows[net]) > 1 or net in trunk_order) and net not in trunk_order and net not in local]
    trunk_nets += [net for net in trunk_order if net in net_rows or any(net in cap[1:3] for cap in caps)]
    trunks, x = {}, width + 1.5
    for net in trunk_nets:
        wide = 2.0 if net in HEAVY else 0.6
        trunks[net] = (x, x + wide)
        x += wide + 0.8
    right = x

    # channels, with the local tracks on top so that the row above reaches them directly
    risers = []
    rows_top = base
    for index, (row_cell, pins, tallest, end) in enumerate(placed):
        canvas.cell.insert(pya.CellInstArray(row_cell.cell_index(), pya.Trans(0, False, 0, nm(base))))
        own = sorted({net for *_, net in pins if net not in local})
        shared = sorted(net for net, lower in local_row.items() if lower == index)
        above = placed[index + 1][1] if shared else []
        shared = local_order(shared, pins, above)
        y = base + tallest + 1.3
        tracks = {}
        for net in own + shared:
            height = 1.2 if net in HEAVY else 0.3
            tracks[net] = y
            xs = [px for px, *_, pin_net in pins + above if pin_net == net]
            x1, x2 = min(xs) - 0.2, max(xs) + 0.2
            if net in trunks:
                x2 = trunks[net][1]
                canvas.cuts(2, trunks[net][0], y, trunks[net][1], y + height)
            canvas.box("Metal3", x1, y, x2, y + height)
            for px, start, _, pin_net in pins:
                if pin_net == net:
                    risers.append((px, base + start, y + height, net))
                    canvas.cuts(1, px - 0.145, y, px + 0.145, y + height)
            y += height + 0.3
        base = y + 4.0
        rows_top = y

        # Drop the local pins of the row above onto these tracks. A dropper that lands on a riser of its own net
        # takes no via of its own, because overlapping cuts would merge into one too wide.
        for px, _, stop, net in above:
            if net in shared:
                height = 1.2 if net in HEAVY else 0.3
                risers.append((px, tracks[net], base + stop, net))
                if not any(pin_net == net and abs(pin_x - px) < 0.5 for pin_x, *_, pin_net in pins):
                    canvas.cuts(1, px - 0.145, tracks[net], px + 0.145, tracks[net] + height)

    # Metal2 risers, checked for spacing to every other net
    for number, (px, y1, y2, net) in enumerate(risers):
        for other_x, other_y1, other_y2, other_net in risers[number + 1:]:
            if other_net != net and abs(other_x - px) < 0.5 and other_y1 < y2 and y1 < other_y2:
                raise RuntimeError(f"risers of {net} and {other_net} collide at x = {px:.2f}")
        canvas.box("Metal2", px - 0.145, y1, px + 0.145, y2)

    # capacitors over the trunks, the top plate over its own trunk
    y = rows_top + 2.0
    for cap_name, top_net, bottom_net in caps:
        device = devices[cap_name]
        size = microns(device["w"])
        lo, hi = trunks[top_net], trunks[bottom_net]
        tab = (lo[0] + lo[1]) / 2
        cx = min(tab - 2.0, right - size - 2.4)
        if not cx + 1.0 < tab < cx + size - 1.0:
            raise RuntimeError(f"{cap_name} can't reach its {top_net} trunk")
        canvas.place(library.get("cmim", w=device["w"], l=device["l"]), cx, y + 0.6)

        # bottom plate out to its trunk on Metal5
        middle = y + 0.6 + size / 2
        canvas.box("Metal5", min(cx - 0.6, hi[0]), middle - 1.5, max(cx + size + 0.6, hi[1]), middle + 1.5)
        canvas.cuts(3, hi[0], middle - 1.5, hi[1], middle + 1.5)

        # top plate up past the bottom plate, then down to its trunk
        island = y + size + 1.8
        canvas.box("TopMetal1", cx + 0.35, y + size, cx + size - 0.35, island + 1.3)
        canvas.box("Metal5", tab - 0.5, island, tab + 0.5, island + 1.0)
        canvas.cuts(3, lo[0], island, lo[1], island + 1.0)
        canvas.box("TopVia1", tab - 0.21, island + 0.29, tab + 0.21, island + 0.71)
        y = island + 4.0

    for net, (x1, x2) in trunks.items():
        canvas.box("Metal4", x1, bottom, x2, top)
    return cell, trunks, right, y


# Top level

def main():
    devices = read_schematic(SCHEMATIC)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("power_stage")
    canvas = Canvas(layout, top)
    library = Library(layout)

    # stripe slots shared by both arrays
    slots = []
    for s in range(36):
        x1 = -46.8 + s * SLOT_PITCH
        slots.append((x1, x1 + SLOT_WIDTH, ["outer", "rfa", "rfb"][s % 3]))
    named = lambda outer: [(x1, x2, outer if net == "outer" else net) for x1, x2, net in slots]

    # busses
    vss_bus = (-16.0, -6.0)
    rfb_bus = (58.0, 66.0)
    rfa_bus = (68.0, 76.0)
    vout_bus = (140.0, 150.0)

    print("power_stage: drawing the NFET clamp pair")
    nfet = power_array(canvas, library, "n", -49.95, 0.0,
                       {"outer": "vss", "a": "rfa", "b": "rfb", "gate_a": "rfb", "gate_b": "rfa", "tap": "vss"},
                       named("vss"), gate_trunks=False)
    print("power_stage: drawing the PFET active diodes")
    pfet = power_array(canvas, library, "p", -46.95, 82.0,
                       {"outer": "vout", "a": "rfa", "b": "rfb", "gate_a": "gate_a", "gate_b": "gate_b", "tap": "vmax"},
                       named("vout"), gate_trunks=True)

    # Metal4 and Metal5 stripes over both arrays
    reach = {"vss": (vss_bus[0] + 1.0, nfet["top"]), "rfa": (-1.27, 82.0 + (ROWS - 1) * ROW_PITCH + FINGER),
             "rfb": (-1.27, 82.0 + (ROWS - 1) * ROW_PITCH + FINGER), "vout": (82.0, vout_bus[1] - 1.0)}
    bus_of = {"vss": vss_bus, "rfa": rfa_bus, "rfb": rfb_bus, "vout": vout_bus}
    for x1, x2, net in slots:
        for owner in (["vss", "vout"] if net == "outer" else [net]):
            y1, y2 = reach[owner]
            canvas.box("Metal4", x1, y1, x2, y2)
            canvas.box("Metal5", x1, y1, x2, y2)
            canvas.cuts(3, x1, y1, x2, y2)
            bus = bus_of[owner]
            canvas.cuts(4, x1, max(y1, bus[0]), x2, min(y2, bus[1]), inset_x=0.1, inset_y=0.42)

    print("power_stage: drawing the side blocks")
    # Rows from the bottom. The level shifter and driver, and each selector's comparator, have an NMOS and a PMOS row
    # next to each other, so that their inner nets (a_shift_n, a_drive, cmpa, sela1, sela2) join through the channel
    # between the two rows and need no trunk.
    side_a_rows = [
        (["xia1", "xia3"], "vss"),
        (["xia2", "xia4"], "vdd"),
        (["xla1", "xla2", "xda1", "xda3"], "vss"),
        (["xla3", "xla4", "xda2", "xda4"], "vmax"),
        (["xmrefn", "xmcna", "xmsa1n", "xmsa2n", "xmsa3n"], "vss"),
        (["xmref", "xmcpa", "xmsa1p", "xmsa2p", "xmsa3p"], "vmax"),
        (["xss", "xsa"], "vmax"),
        (["xrref"], None),
    ]
    side_b_rows = [
        (["xib1", "xib3"], "vss"),
        (["xib2", "xib4"], "vdd"),
        (["xlb1", "xlb2", "xdb1", "xdb3"], "vss"),
        (["xlb3", "xlb4", "xdb2", "xdb4"], "vmax"),
        (["xmcnb", "xmsb1n", "xmsb2n", "xmsb3n"], "vss"),
        (["xmcpb", "xmsb1p", "xmsb2p", "xmsb3p"], "vmax"),
        (["xsb"], "vmax"),
    ]
    order_a = ["ga", "vdd", "nref", "nbias", "vout", "vss", "rfa", "vmax", "gate_a"]
    order_b = ["gb", "vdd", "nref", "nbias", "vss", "rfb", "vmax", "gate_b"]
    lines = {"nref": (153.0, 154.0), "nbias": (155.5, 156.5), "vdd": (158.0, 159.0)}
    block_top = 160.0
    # Side B, the shorter block, carries xcref, so that no capacitor of side A reaches the vout bus.
    side_a, trunks_a, _, caps_top_a = side_block(layout, library, "side_a", devices, side_a_rows,
                                                 [("xca_shift", "a_shift", "vss")],
                                                 order_a, {"a_shift_n", "a_drive", "cmpa", "sela1", "sela2"}, vss_bus[0],
                                                 block_top)
    side_b, trunks_b, _, caps_top_b = side_block(layout, library, "side_b", devices, side_b_rows,
                                                 [("xcref", "nref", "vmax"), ("xcb_shift", "b_shift", "vss")],
                                                 order_b, {"b_shift_n", "b_drive", "cmpb", "selb1", "selb2"}, vss_bus[0],
                                                 block_top)
    print(f"power_stage: side blocks reach {caps_top_a:.1f} um and {caps_top_b:.1f} um")
    if caps_top_a - 2.0 > vout_bus[0] or caps_top_b - 2.0 > min(y1 for y1, _ in lines.values()):
        raise RuntimeError("a capacitor of the side blocks reaches a bus or a line above it")

    # Place side A left of the arrays and side B mirrored at the right.
    shift_a = -60.0 - trunks_a["gate_a"][1]
    shift_b = 60.0 + trunks_b["gate_b"][1]
    top.insert(pya.CellInstArray(side_a.cell_index(), pya.Trans(0, False, nm(shift_a), 0)))
    top.insert(pya.CellInstArray(side_b.cell_index(), pya.Trans(pya.Trans.M90, nm(shift_b), 0)))
    trunk_a = {net: (shift_a + x1, shift_a + x2) for net, (x1, x2) in trunks_a.items()}
    trunk_b = {net: (shift_b - x2, shift_b - x1) for net, (x1, x2) in trunks_b.items()}
    left = shift_a - 1.5
    right = shift_b + 1.5

    # Join the PFET gate trunks to the drivers with one Metal4 jumper for each row.
    for row in range(ROWS):
        y = 82.0 + row * ROW_PITCH + 1.0
        for (x1, x2), trunk in (((trunk_a["gate_a"][0], pfet["x0"] - 2.0), (pfet["x0"] - 4.0, pfet["x0"] - 2.0)),
                                ((pfet["xe"] + 2.0, trunk_b["gate_b"][1]), (pfet["xe"] + 2.0, pfet["xe"] + 4.0))):
            canvas.box("Metal4", x1, y, x2, y + 3.0)
            canvas.cuts(2, trunk[0], y, trunk[1], y + 3.0)

    # vmax straps on TopMetal2, down to the n-tap ring and the side blocks
    ring = pfet["ring"]
    straps = [(trunk_a["vmax"][0] - 0.5, ring[0] + 1.5), (ring[1] - 1.5, trunk_b["vmax"][1] + 0.5)]
    bank_top = vss_bus[0] - 3.0
    for (x1, x2), trunk, ring_x in zip(straps, (trunk_a["vmax"], trunk_b["vmax"]), (ring[0], ring[1] - 1.0)):
        canvas.box("TopMetal2", x1, bank_top - 0.6 - microns(devices["xcd1"]["l"]) / 2 - 5.0, x2, pfet["top"])
        vmax_stack(canvas, trunk[0], 30.0, trunk[1], 36.5, low=3)
        for y in (104.5, 118.5):
            vmax_stack(canvas, ring_x + 0.08, y, ring_x + 0.92, y + 3.0, low=0)

    # busses on TopMetal1 and the side trunks that join them
    spans = {"vss": (left, right), "rfa": (trunk_a["rfa"][0] - 1.0, pfet["ring"][1]),
             "rfb": (pfet["ring"][0], trunk_b["rfb"][1] + 1.0), "vout": (trunk_a["vout"][0] - 1.0, pfet["ring"][1])}
    buses = {"vss": vss_bus, "rfa": rfa_bus, "rfb": rfb_bus, "vout": vout_bus}
    for net, (x1, x2) in spans.items():
        y1, y2 = buses[net]
        canvas.box("TopMetal1", x1, y1, x2, y2)
        for trunks in (trunk_a, trunk_b):
            if net in trunks:
                tx1, tx2 = trunks[net]
                canvas.box("Metal5", tx1, y1, tx2, y2)
                canvas.cuts(3, tx1, y1, tx2, y2)
                canvas.cuts(4, tx1, y1, tx2, y2, inset_x=0.1, inset_y=0.42)

    # lines that join the two side blocks above the arrays
    for net, (y1, y2) in lines.items():
        canvas.box("Metal5", trunk_a[net][0], y1, trunk_b[net][1], y2)
        for x1, x2 in (trunk_a[net], trunk_b[net]):
            canvas.cuts(3, x1, y1, x2, y2)

    print("power_stage: drawing the vmax decoupling")
    decoupling = [name for name in devices if name.startswith("xcd")]
    cap = library.get("cmim", w=devices[decoupling[0]]["w"], l=devices[decoupling[0]]["l"])
    size = microns(devices[decoupling[0]]["w"])
    pitch = size + 2.4
    across = math.ceil(math.sqrt(len(decoupling)))
    start = (left + right) / 2 - (across * pitch - 1.2) / 2 + 0.6
    canvas.box("TopMetal1", start - 0.6, vss_bus[0], start + across * pitch - 1.8, vss_bus[1])
    for index, _ in enumerate(decoupling):
        column, row = index % across, index // across
        x = start + column * pitch
        y = bank_top - 0.6 - size - row * pitch
        canvas.place(cap, x, y)
        if column > 0:
            canvas.box("Metal5", x - 1.8, y + size / 2 - 5.0, x - 0.6, y + size / 2 + 5.0)
        if row > 0:
            canvas.box("Metal5", x + size / 2 - 5.0, y + size + 0.6, x + size / 2 + 5.0, y + size + 1.8)
        else:
            bridge = (x + size / 2 - 5.0, x + size / 2 + 5.0)
            canvas.box("Metal5", bridge[0], y + size + 0.6, bridge[1], vss_bus[1] - 0.5)
            if bridge[1] < slots[0][0] or bridge[0] > slots[-1][1]:
                canvas.cuts(4, bridge[0], vss_bus[0], bridge[1], vss_bus[1] - 0.5, inset_x=0.42, inset_y=0.42)
        strap = (y + size / 2 - 5.0, y + size / 2 + 5.0)
        canvas.cuts(5, x + 0.35, strap[0], x + size - 0.35, strap[1])
    rows = (len(decoupling) + across - 1) // across
    for row in range(rows):
        y = bank_top - 0.6 - size - row * pitch + size / 2
        canvas.box("TopMetal2", start, y - 5.0, start + (across - 1) * pitch + size, y + 5.0)
    bank_bottom = bank_top - rows * pitch
    canvas.box("TopMetal2", start + size / 2 - 5.0, bank_bottom + size / 2, start + size / 2 + 5.0, bank_top - size / 2)

    # port and probe labels in the top cell
    canvas.label("TopMetal1", "vss", left + 2.0, sum(vss_bus) / 2)
    canvas.label("TopMetal1", "rfa", spans["rfa"][0] + 1.0, sum(rfa_bus) / 2)
    canvas.label("TopMetal1", "rfb", spans["rfb"][1] - 1.0, sum(rfb_bus) / 2)
    canvas.label("TopMetal1", "vout", spans["vout"][1] - 2.0, sum(vout_bus) / 2)
    canvas.label("TopMetal2", "vmax", sum(straps[0]) / 2, pfet["top"] - 2.0)
    canvas.label("Metal4", "ga", sum(trunk_a["ga"]) / 2, block_top - 0.5)
    canvas.label("Metal4", "gb", sum(trunk_b["gb"]) / 2, block_top - 0.5)
    canvas.label("Metal5", "vdd", sum(trunk_a["vdd"]) / 2, sum(lines["vdd"]) / 2)
    canvas.label("Metal2", "gate_a", pfet["x0"] - 3.0, 82.0 + FINGER + 0.77)
    canvas.label("Metal2", "gate_b", pfet["xe"] + 3.0, 82.0 - 0.77)
    box = top.dbbox()
    return layout, (box.left, box.bottom, box.right, box.top)


def vmax_stack(canvas, x1, y1, x2, y2, low):
    """Metal low up to TopMetal2 on a narrow vmax conductor; the top pads are widened to their minimum."""
    for level in range(low, 5):
        canvas.box(METALS[level], x1, y1, x2, y2)
    for level in range(low, 4):
        canvas.cuts(level, x1, y1, x2, y2)
    middle = (x1 + x2) / 2
    half = max(1.0, (x2 - x1) / 2)
    canvas.box("TopMetal1", middle - half, y1, middle + half, y2)
    canvas.box("TopMetal2", middle - half, y1, middle + half, y2)
    reach = min(half - 0.42, (x2 - x1) / 2 - 0.1)
    canvas.cuts(4, middle - reach, y1, middle + reach, y2, inset_x=0.0, inset_y=0.42)
    canvas.cuts(5, middle - half, y1, middle + half, y2)


if __name__ == "__main__":
    layout, extent = main()
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    print(f"power_stage: {width:.1f} um by {height:.1f} um")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"power_stage: wrote {OUTPUT}")
