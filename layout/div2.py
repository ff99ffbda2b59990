#!/usr/bin/env python3
"""Divide-by-2 drawing"""

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/div2.gds"

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Slave nets, drawn as the mirror image of the master
SLAVE = {
    "i_n": "q_n", "i_p": "q_p", "q_n": "i_p", "q_p": "i_n",
    "trkm": "trks", "hldm": "hlds", "tailm": "tails",
    "in_p": "in_n", "in_n": "in_p",
}

# Clock inputs swap tracks at the axis, in_p on met4 and in_n bridged on met3
BRIDGE = 1.0

RING = 0.47
SD = 0.33


def grid(value):
    return int(round(value * 200)) * 5


class Half:
    """Shapes of one half, with x measured outward from the mirror axis."""

    def __init__(self, cell, layout, sign, nets):
        self.cell = cell
        self.layout = layout
        self.sign = sign
        self.nets = nets

    def net(self, name):
        return self.nets.get(name, name)

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.sign * x1, self.sign * x2))
        ya, yb = sorted((y1, y2))
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.Box(grid(xa), grid(ya), grid(xb), grid(yb)))

    def square(self, layer, x, y, size):
        # Snap the centre first, so that every cut keeps its exact size
        cx, cy, half = grid(self.sign * x), grid(y), int(round(size * 500))
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(db.Box(cx - half, cy - half, cx + half, cy + half))

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(grid(self.sign * x), grid(y))))

    def track(self, layer, x1, y1, x2, y2, width=0.4):
        """A straight wire, widened by half its width at both ends."""
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def span(start, stop, pitch, size):
    """Cut centres on a global pitch that fit between start and stop."""
    first = math.ceil((start + size / 2) / pitch - 1e-9)
    last = math.floor((stop - size / 2) / pitch + 1e-9)
    return [k * pitch for k in range(first, last + 1)]


def ring(h, x1, y1, x2, y2):
    """P-tap ring around the inner box, contacts on the horizontal sides only."""
    outer = (x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    sides = [
        (outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2), (x2, y1, outer[2], y2),
    ]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            h.box(layer, *side)
        h.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)

    # Put cuts on a global grid, so that sides shared by two rings line up
    for ya, yb in ((outer[1], y1), (y2, outer[3])):
        middle = (ya + yb) / 2
        xa, xb = sorted((h.sign * outer[0], h.sign * outer[2]))
        for x in span(xa + 0.12, xb - 0.12, 0.34, 0.17):
            h.square("licon", h.sign * x, middle, 0.17)
        for x in span(xa + 0.12, xb - 0.12, 0.36, 0.17):
            h.square("mcon", h.sign * x, middle, 0.17)


def contacts(h, x, y1, y2):
    """Source or drain column: licon, li, mcon and a met1 strip."""
    licons = span(y1 + 0.12, y2 - 0.12, 0.34, 0.17)
    for y in licons:
        h.square("licon", x, y, 0.17)
    h.box("li", x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
    for y in span(licons[0] - 0.085, licons[-1] + 0.085, 0.36, 0.17):
        h.square("mcon", x, y, 0.17)
    h.box("met1", x - 0.13, y1, x + 0.13, y2)


def row(h, x0, y0, width, length, lvt, pairs, straps, source_down=False):
    """Interdigitated pairs on one diffusion, dummy fingers at both ends.

    pairs is a string of A and B, two fingers each with a drain between them.
    Gates of A are contacted on a bar above the diffusion, those of B below.
    Contact, poly and implant sizes follow Magic's nfet_01v8_lvt generator.
    """
    fingers = ["dummy"] + [kind for kind in pairs for _ in (0, 1)] + ["dummy"]
    pitch = length + SD
    top = y0 + width
    x_end = x0 + len(fingers) * length + (len(fingers) + 1) * SD

    # Draw diffusion and implants
    h.box("diff", x0, y0, x_end, top)
    h.box("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, top + 0.125)

    # Alternate sources and drains between finger pairs
    columns = []
    for index in range(len(fingers) + 1):
        x = x0 + SD / 2 + index * pitch
        if index in (0, len(fingers)) or index % 2 == 1:
            columns.append((x, "S"))
        else:
            columns.append((x, "D" + fingers[index - 1]))
    for x, _ in columns:
        contacts(h, x, y0, top)

    # Draw the gates
    gates = [x0 + SD + index * pitch for index in range(len(fingers))]
    bars = {"A": (top + 0.36, top + 0.71), "B": (y0 - 0.71, y0 - 0.36)}
    for x, kind in zip(gates, fingers):
        if kind == "A":
            h.box("poly", x, y0 - 0.13, x + length, bars["A"][1])
        else:
            h.box("poly", x, bars["B"][0], x + length, top + 0.13)
    if lvt:
        h.box("lvtn", gates[0] - 0.18, y0 - 0.18, gates[-1] + length + 0.18, top + 0.18)

    # Contact the gates on bars up to met2
    first, last = gates[1], gates[-2] + length
    result = {"x": (x0, x_end), "diff": (y0, top)}
    for kind, (ya, yb) in bars.items():
        members = [x + length / 2 for x, k in zip(gates, fingers) if k == kind]
        if not members:
            continue

        # Contact the bar away from its ends, where the dummy heads are close
        members = [x for x in members if first + 0.135 <= x <= last - 0.135]
        middle = (ya + yb) / 2
        h.box("poly", first, ya, last, yb)
        for x in members:
            h.square("licon", x, middle, 0.17)
            h.square("mcon", x, middle, 0.17)
        h.box("li", members[0] - 0.165, middle - 0.085, members[-1] + 0.165, middle + 0.085)
        h.box("met1", members[0] - 0.165, middle - 0.145, members[-1] + 0.165, middle + 0.145)
        for x in members[:: 2]:
            h.square("via1", x, middle, 0.15)
        h.box("met2", first - 0.2, ya, last + 0.2, yb)
        result["g" + kind] = (middle, first, last)
    h.box("npc", gates[0] - 0.2, y0 - 0.72, gates[-1] + length + 0.2, y0 - 0.35)
    if "gA" in result:
        h.box("npc", first - 0.1, top + 0.35, last + 0.1, top + 0.72)

    # Tie dummy gates to the outer source
    for gate, (column, _) in ((gates[0], columns[0]), (gates[-1], columns[-1])):
        middle = (bars["B"][0] + bars["B"][1]) / 2
        centre = gate + length / 2
        h.box("poly", centre - 0.135, bars["B"][0], centre + 0.135, bars["B"][1])
        h.square("licon", centre, middle, 0.17)
        h.box("li", centre - 0.085, middle - 0.165, centre + 0.085, middle + 0.165)
        h.square("mcon", centre, middle, 0.17)
        h.box("met1", min(centre, column) - 0.145, middle - 0.145, max(centre, column) + 0.145, middle + 0.145)
        h.box("met1", column - 0.13, middle, column + 0.13, y0)

    # Run vss sources into the ring
    if source_down:
        for x, role in columns:
            if role == "S":
                h.box("met1", x - 0.13, y0 - 1.0, x + 0.13, y0)

    # Strap columns on met2
    for role, ranges in straps.items():
        for ya, yb in ranges:
            h.box("met2", x0, y0 + ya, x_end, y0 + yb)
            for x, kind in columns:
                if kind == role:
                    h.square("via1", x, y0 + (ya + yb) / 2, 0.15)
            result.setdefault(role, []).append(y0 + (ya + yb) / 2)
    return result


def load(h, x, y):
    """res_high_po_5p73 l=3.2 centred at (x, y), rectangles as Magic's generator draws them."""
    h.box("poly", x - 2.865, y - 3.68, x + 2.865, y + 3.68)
    h.box("res", x - 2.865, y - 1.6, x + 2.865, y + 1.6)
    h.box("rpm", x - 3.065, y - 3.88, x + 3.065, y + 3.88)
    h.box("psdm", x - 2.975, y - 3.79, x + 2.975, y + 3.79)
    h.box("npc", x - 2.96, y - 3.775, x + 2.96, y + 3.775)
    for side in (-1, 1):
        for slot in range(8):
            left = x - 2.58 + slot * 0.71
            h.box("licon", left, y + side * 1.6, left + 0.19, y + side * 3.6)
        h.box("li", x - 2.865, y + side * 1.52, x + 2.865, y + side * 3.68)
        for column in range(16):
            for line in range(6):
                cx = x - 2.7 + column * 0.36
                cy = y + side * (1.695 + line * 0.36)
                h.square("mcon", cx, cy, 0.17)
        h.box("met1", x - 2.845, y + side * 1.575, x + 2.845, y + side * 3.62)
    return {"low": (y - 3.62, y - 1.575), "high": (y + 1.575, y + 3.62)}


def bias_resistor(h, x, y):
    """res_high_po_0p35 l=20 laid along x, centred at (x, y), Magic's rectangles rotated."""
    h.box("poly", x - 12.08, y - 0.175, x + 12.08, y + 0.175)
    h.box("res", x - 10.0, y - 0.175, x + 10.0, y + 0.175)
    h.box("rpm", x - 12.28, y - 0.635, x + 12.28, y + 0.635)
    h.box("psdm", x - 12.19, y - 0.285, x + 12.19, y + 0.285)
    h.box("npc", x - 12.175, y - 0.27, x + 12.175, y + 0.27)
    for side in (-1, 1):
        h.box("licon", x + side * 10.0, y - 0.095, x + side * 12.0, y + 0.095)
        h.box("li", x + side * 9.92, y - 0.175, x + side * 12.08, y + 0.175)
        for line in range(6):
            h.square("mcon", x + side * (10.095 + line * 0.36), y, 0.17)
        h.box("met1", x + side * 9.945, y - 0.125, x + side * 12.05, y + 0.125)
    return {"left": x - 11.0, "right": x + 11.0}


def mim(h, x, y):
    """cap_mim_m3_1 20 x 20 with its origin at (x, y), Magic's rectangles and cut grid."""
    h.box("met3", x - 10.93, y - 10.2, x + 10.93, y + 10.2)
    h.box("capm", x - 10.73, y - 10.0, x + 9.27, y + 10.0)
    h.box("met4", x - 10.535, y - 9.805, x + 9.075, y + 9.805)
    h.box("met4", x + 10.43, y - 10.14, x + 10.91, y + 10.14)
    for column in range(49):
        for line in range(49):
            h.square("via3", x - 10.33 + column * 0.4, y - 9.6 + line * 0.4, 0.2)
    for line in range(50):
        h.square("via3", x + 10.67, y - 9.8 + line * 0.4, 0.2)


# Finger widths and strap heights over the diffusion
LATCH_WIDTH = 2.0
LATCH_STRAPS = {"DB": [(0.1, 0.5)], "S": [(0.75, 1.25)], "DA": [(1.5, 1.9)]}
TAIL_WIDTH = 18.5
TAIL_STRAPS = {"DA": [(0.75, 1.25), (4.5, 5.1), (8.5, 9.1), (12.5, 13.1), (16.5, 17.1)]}

# Vertical tracks in the latch, outward from the axis
X_TRK = 32.9
X_HLD = 33.7
X_IN = 35.2
X_STUB = 36.9
X_CLOCK = 38.9
X_IP = 42.17
X_LOADS = (35.2, 42.17)

# Output tracks about the middle of the data row. Each pair sits symmetrically about it, so that
# every output reaches the other latch over the same length. The outer pair at 2.1 um balances
# the coupling of each I wire to q_p and q_n.
OUTPUT_TRACKS = {"q_p": -2.1, "i_n": -0.4, "q_n": 0.4, "i_p": 2.1}


def half(h, y_data):
    """Tail, latch rows, loads and their links for one half."""
    n = h.net

    # Draw the tail and its ring
    tail = row(h, 0.835, 1.47, TAIL_WIDTH, 1.0, False, "A" * 10, TAIL_STRAPS, source_down=True)
    ring(h, 0.235, 0.47, tail["x"][1] + 0.6, tail["diff"][1] + 1.0)
    shared = tail["x"][1] + 0.6 + RING

    # Stack clock, data and hold rows
    x_row = shared + 0.6
    clock = row(h, x_row, 1.47, LATCH_WIDTH, 0.15, True, "ABBAABBAAB", LATCH_STRAPS)
    data = row(h, x_row, 5.94, LATCH_WIDTH, 0.15, True, "ABBAABBAABBA", LATCH_STRAPS)
    hold = row(h, x_row, 10.41, LATCH_WIDTH, 0.15, True, "ABBAABBAABBA", LATCH_STRAPS)
    for r in (clock, data, hold):
        ring(h, shared, r["diff"][0] - 1.0, r["x"][1] + 0.6, r["diff"][1] + 1.0)
    outer = data["x"][1] + 0.6 + RING

    # Join tail drain and clock sources
    y_tail = clock["S"][0]
    h.track("met2", tail["x"][1] - 0.2, y_tail, x_row + 0.2, y_tail, 0.5)

    # Place loads above the hold row
    y_load = hold["diff"][1] + 1.0 + RING + 0.5 + 3.88
    heads = [load(h, x, y_load) for x in X_LOADS]
    y_vdd = (heads[0]["high"][0] + heads[0]["high"][1]) / 2
    y_out = (heads[0]["low"][0] + heads[0]["low"][1]) / 2

    # Place via1 between the head's mcon columns and rows
    for side, y in ((1, y_vdd), (-1, y_out)):
        for x in X_LOADS:
            h.box("met2", x - 2.8, y - 0.9, x + 2.8, y + 0.9)
            for column in (0, 3, 11, 14):
                for line in (1, 2, 3):
                    h.square("via1", x - 2.52 + column * 0.36, y_load + side * (1.515 + line * 0.36), 0.15)
    h.box("met2", X_LOADS[0], y_vdd - 0.9, X_LOADS[1], y_vdd + 0.9)

    # Link rows on met3
    def link(x, points):
        ys = [y for y, _ in points]
        h.track("met3", x, min(ys), x, max(ys))
        for y, kind in points:
            if kind == "via2":
                h.via2(x, y)
            elif kind == "via12":
                h.via1(x, y)
                h.via2(x, y)
            else:
                h.via3(x, y)

    # Tie tracking and hold nodes
    link(X_TRK, [(clock["DA"][0], "via2"), (data["S"][0], "via2")])
    link(X_HLD, [(clock["DB"][0], "via2"), (hold["S"][0], "via2")])

    # Collect each output on its track
    y_track = {net: y_data + dy for net, dy in OUTPUT_TRACKS.items()}
    link(X_IN, [(data["DA"][0], "via2"), (hold["DA"][0], "via2"), (hold["gB"][0], "via2"),
                (y_out, "via12"), (y_track[n("i_n")], "via3")])
    link(X_IP, [(data["DB"][0], "via2"), (hold["DB"][0], "via2"), (hold["gA"][0], "via2"),
                (y_out, "via12"), (y_track[n("i_p")], "via3")])

    # Feed data gates from the other latch
    link(X_STUB, [(data["gA"][0], "via2"), (y_track[n("q_n")], "via3")])
    link(X_STUB, [(data["gB"][0], "via2"), (y_track[n("q_p")], "via3")])

    # Feed clock gates
    y_clock = (clock["gA"][0] + clock["gB"][0]) / 2
    clock_track = {"in_p": y_clock + 0.4, "in_n": y_clock - 0.4}
    link(X_CLOCK, [(clock["gA"][0], "via2"), (clock_track["in_p"], "via3")])
    link(X_CLOCK, [(clock["gB"][0], "via2"), (clock_track["in_n"], "via3")])

    # Run clock tracks to the axis
    for net, y in clock_track.items():
        start = 0.0 if n(net) == "in_p" else BRIDGE
        h.track("met4", start, y, X_CLOCK, y)

    return {"tail": tail, "clock": clock, "data": data, "hold": hold, "outer": outer,
            "clock_track": clock_track, "y_track": y_track, "y_vdd": y_vdd}


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("div2")

    # Draw master left, slave mirrored
    master = Half(top, layout, -1, {})
    slave = Half(top, layout, 1, SLAVE)
    centre = Half(top, layout, 1, {})
    y_data = 5.94 + LATCH_WIDTH / 2
    left = half(master, y_data)
    half(slave, y_data)
    outer = left["outer"]

    # Run output tracks across
    for net, y in left["y_track"].items():
        driver = -1 if net.startswith("i") else 1
        stub = -driver * X_STUB
        port = driver * (outer - 0.2)
        centre.track("met4", min(stub, port), y, max(stub, port), y)
        centre.label("met4", port, y, net)

    # Cross clock tracks at the axis. The pins sit at the middle of the crossing, so that
    # each clock input reaches both latches over the same length.
    clock = left["clock_track"]
    low, high = clock["in_n"], clock["in_p"]
    middle = (low + high) / 2
    centre.track("met4", 0.0, low, 0.0, high)
    centre.via3(-BRIDGE, low)
    centre.via3(BRIDGE, high)
    centre.track("met3", -BRIDGE, low, -BRIDGE, middle)
    centre.track("met3", -BRIDGE, middle, BRIDGE, middle)
    centre.track("met3", BRIDGE, middle, BRIDGE, high)
    centre.label("met4", 0.0, middle, "in_p")
    centre.label("met3", 0.0, middle, "in_n")

    # Join tail gates across the axis
    tail = left["tail"]
    y_gate, first, _ = tail["gA"]
    centre.box("met2", -first, y_gate - 0.175, first, y_gate + 0.175)

    # Place the bias resistor. Its biasf head stays 1.7 um from the capm edge, because
    # Magic wants any other met3 at least 1.34 um away.
    y_ring = tail["diff"][1] + 1.0 + RING
    y_res = y_ring + 2.3
    x_head = -12.2
    heads = bias_resistor(centre, x_head - 11.0, y_res)
    centre.box("met1", x_head - 0.2, y_res - 0.16, x_head + 0.35, y_res + 0.16)
    centre.track("met2", x_head, y_gate, x_head, y_res)
    centre.via1(x_head, y_res)
    centre.via2(x_head, y_res)
    centre.via3(x_head, y_res)
    centre.square("met3", x_head, y_res, 0.6)
    centre.label("met1", heads["left"], y_res, "bias")

    # Place the filter capacitor over the tails
    y_cap = max(left["y_track"].values()) + 0.2 + 1.2 + 10.14
    mim(centre, 0.73, y_cap)
    centre.track("met4", x_head, y_res, -9.4, y_res, 0.6)

    # Tie the bottom plate to the tail ring
    x_plate = 0.73 + 10.1
    for y in (y_ring + 0.4, y_ring + 1.0, y_ring + 1.6):
        centre.via2(x_plate, y)
    centre.box("met2", x_plate - 0.4, y_ring - RING, x_plate + 0.4, y_ring + 1.8)
    for dx in (-0.2, 0.2):
        centre.square("via1", x_plate + dx, y_ring - 0.235, 0.15)

    # Run vdd above the capacitor
    y_top = y_cap + 10.2 + 1.0
    for h in (master, slave):
        h.track("met2", 38.7, left["y_vdd"], 38.7, y_top, 1.0)
    centre.track("met2", -38.7, y_top, 38.7, y_top, 1.0)
    centre.label("met2", 0.0, y_top, "vdd")
    centre.label("met1", 0.0, RING / 2, "vss")

    # Write and report
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = top.bbox()
    print(f"div2: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() * 1e-6:.0f} um2, written to {GDS}")
    lengths(left)
    return 0


def lengths(left):
    """Print the route length from each input pin or output driver to both of its loads."""
    clock = left["clock"]
    band_a, band_b = clock["gA"][0], clock["gB"][0]
    low, high = left["clock_track"]["in_n"], left["clock_track"]["in_p"]
    jog = (high - low) / 2
    print(f"  in_p to master {jog + X_CLOCK + band_a - high:.2f} um, to slave {jog + X_CLOCK + low - band_b:.2f} um")
    print(f"  in_n to master {jog + X_CLOCK + low - band_b:.2f} um, to slave {jog + X_CLOCK + band_a - high:.2f} um")
    data = left["data"]
    bands = {"q_n": data["gA"][0], "q_p": data["gB"][0], "i_p": data["gA"][0], "i_n": data["gB"][0]}
    drivers = {"i_n": X_IN, "q_n": X_IN, "i_p": X_IP, "q_p": X_IP}
    for net, y in left["y_track"].items():
        other = drivers[net] + X_STUB + abs(y - bands[net])
        port = left["outer"] - 0.2 - drivers[net]
        print(f"  {net} to the other latch {other:.2f} um, to its port {port:.2f} um")


if __name__ == "__main__":
    sys.exit(draw())
