# olotail dual preamplifier layout

import argparse
import math
import os
import sys
from pathlib import Path

kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = Path("build/gds/olotail_dualpre.gds")

# Device sizes (um), as in circuits/olotail_dualpre.spice
SIZES = {
    "input":      dict(w=500, l=0.13, ng=50),   # XM1a, XM1b; ng 2 mod 4 and at least 6
    "dummy":      dict(w=10, l=0.13, ng=1),     # one at each end of the input array
    "bleed":      dict(w=520, l=1, ng=52),      # XMba, XMbb
    "bleed_res":  dict(w=13, l=19.2),           # XRba, XRbb
    "cascode":    dict(w=250, l=0.13, ng=25),   # XM2a, XM2b
    "booster":    dict(w=66.5, l=1, ng=7),      # XMxa, XMxb
    "load":       dict(w=40, l=1, ng=4),        # XMla, XMlb
    "load_res":   dict(w=1, l=3.35),             # XRla, XRlb
    "output":     dict(w=280, l=1, ng=28),      # XM3a, XM3b
    "output_res": dict(w=7, l=3.35),             # XRsa, XRsb
    "rf":         dict(w=0.5, l=192, b=3),      # XRfa, XRfb, folded into b + 1 legs
    "cf":         dict(w=25.8, l=25.8),         # XCfa, XCfb
    "mirror_in":  dict(w=4, l=1, ng=1),         # XMn0
    "mirror":     dict(w=24, l=1, ng=6),        # XMn1, XMn2
    "master":     dict(w=40, l=1, ng=4),        # XMp0, XMp1
    "master_res": dict(w=1, l=3.35),             # XRp0
    "bleed_master_res": dict(w=1, l=19.2),      # XRp1
    "clamp":      dict(w=2, l=0.13, ng=1),      # XMcl, XMcm
    "cpm":        dict(w=40, l=40),             # XCpm
    "cbm":        dict(w=20, l=20),             # XCbm
}

# Interconnect of the PDK's typical interconnect technology file: ohm per square, ohm per cut
SHEET = {"poly": 7.0, 1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088}
CONTACT_OHM, VIA_OHM = 15.0, 9.0

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
POLY, CONT, NWELL, TM1 = (5, 0), (6, 0), (31, 0), (126, 0)
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA_SIZE, VIA_PITCH = 0.19, 0.41

# Input gate rows, measured from the array's active edge outwards
BAR_GAP, BAR_TOP = 0.11, 0.41        # poly bar over every finger pair
CONTACT_LOW = 0.18                   # a contact per finger, clear of the source and drain Metal1
INNER_BUS = (0.6, 1.6)               # Metal2 bus of the side's own top contacts
OUTER_BUS = (2.0, 3.0)               # Metal2 bus of the other side's bottom contacts
FEED_PAD_INNER = -1.0                # the feed's pad on the inner bus reaches back over the array to here
FEED_PAD_OUTER = 5.0                 # and on the outer bus out to here
FEED_X, FEED_WIDTH = 2.0, 3.0        # Metal3 feed joining a side's two buses, centred at +-FEED_X
TAP_GAP = 5.4                        # substrate tie row above the buses

MAX_ROW = 48.0                       # widest PMOS row (um) before a device is split into another row

layout = db.Layout()
layout.dbu = 0.001
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        counts = ("ng", "b", "vn_columns", "vn_rows")
        text = {k: v if k in counts or isinstance(v, str) else f"{v:g}u" for k, v in params.items()}
        cell = layout.create_cell(name, "SG13_dev", text)
        if cell is None or cell.bbox().empty():
            sys.exit(f"PCell {name} {text} came out empty")
        pcells[key] = cell
    return pcells[key]


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def place(cell, child, x, y, turn=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turn, False, snap(x), snap(y))))


def via_array(cell, level, x1, y1, x2, y2):
    """Fill a box with cuts of one via level, each wholly inside it; returns the number of cuts."""
    columns = int((x2 - x1 - VIA_SIZE) / VIA_PITCH + 1e-6) + 1
    rows = int((y2 - y1 - VIA_SIZE) / VIA_PITCH + 1e-6) + 1
    row_pitch = VIA_PITCH
    if columns > 3 and rows > 3:
        # Arrays over 3 by 3 need the wider spacing in one direction (V1.b1, V2.b1)
        row_pitch = VIA_SIZE + 0.29
        rows = int((y2 - y1 - VIA_SIZE) / row_pitch + 1e-6) + 1
    assert columns > 0 and rows > 0, f"no room for a via in {x1, y1, x2, y2}"
    left = (x1 + x2) / 2 - VIA_PITCH * (columns - 1) / 2
    bottom = (y1 + y2) / 2 - row_pitch * (rows - 1) / 2
    for i in range(columns):
        for j in range(rows):
            cx, cy = snap(left + i * VIA_PITCH), snap(bottom + j * row_pitch)
            rect(cell, VIA[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    return columns * rows


def vias(cell, x, y, bottom, top, rows=1, columns=1):
    """Via stack centred at (x, y) from metal bottom to metal top."""
    half_x = 0.095 + 0.1 + VIA_PITCH * (columns - 1) / 2
    half_y = 0.095 + 0.1 + VIA_PITCH * (rows - 1) / 2
    for level in range(bottom, top + 1):
        rect(cell, METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(bottom, top):
        via_array(cell, level, x - half_x + 0.1, y - half_y + 0.1, x + half_x - 0.1, y + half_y - 0.1)


def label(cell, text, level, x, y):
    cell.shapes(layout.layer(*LABEL[level])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def wire(cell, level, x1, y1, x2, y2, width=0.5):
    """Straight wire between two points on one metal."""
    half = width / 2
    rect(cell, METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Mos:
    """A PCell transistor with its active's lower left corner at (x, y)."""

    def __init__(self, cell, kind, size, x, y, ng=None):
        ng = ng or size["ng"]
        self.cell, self.x, self.y, self.l, self.ng = cell, snap(x), snap(y), size["l"], ng
        self.h = size["w"] / size["ng"]
        self.pitch = self.l + 0.38
        self.columns = [self.x + 0.15 + i * self.pitch for i in range(ng + 1)]
        self.fingers = [self.x + 0.34 + i * self.pitch for i in range(ng)]
        self.right = self.x + 0.3 + ng * self.pitch
        self.top = self.y + self.h
        self.gate_y = self.top + 0.65
        place(cell, pcell(kind, w=self.h * ng, l=self.l, ng=ng), self.x, self.y)

    def gate(self, cell=None):
        """Poly bar over every finger, with contacts and a Metal1 bar at gate_y; returns its extent."""
        cell = cell or self.cell
        for left in self.fingers:
            rect(cell, POLY, left, self.top, left + self.l, self.top + 0.85)
        left = min(self.fingers[0], (self.fingers[0] + self.fingers[-1] + self.l) / 2 - 0.25)
        right = max(self.fingers[-1] + self.l, (self.fingers[0] + self.fingers[-1] + self.l) / 2 + 0.25)
        rect(cell, POLY, left, self.top + 0.45, right, self.top + 0.85)
        count = max(1, int((right - left - 0.24) / 0.5) + 1)
        step = (right - left - 0.4) / max(count - 1, 1)
        for i in range(count):
            cx = snap(left + 0.2 + i * step if count > 1 else (left + right) / 2)
            rect(cell, CONT, cx - 0.08, self.gate_y - 0.08, cx + 0.08, self.gate_y + 0.08)
        rect(cell, METAL[1], left, self.gate_y - 0.15, right, self.gate_y + 0.15)
        return left, right

    def rail(self, columns, height, vias_high=2, reach=(0.3, 0.3), cell=None):
        """Metal2 rail across the device at local height, tied to the given contact columns; returns its y."""
        cell = cell or self.cell
        y = self.y + height
        half = 0.095 + 0.1 + VIA_PITCH * (vias_high - 1) / 2
        rect(cell, METAL[2], self.x - reach[0], y - half, self.right + reach[1], y + half)
        for cx in columns:
            rect(cell, METAL[1], cx - 0.145, y - half, cx + 0.145, y + half)
            for j in range(vias_high):
                cy = y + VIA_PITCH * (j - (vias_high - 1) / 2)
                rect(cell, VIA[1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        return y

    def tie_sources(self, tap_top):
        """Metal1 from each source column down onto a substrate tie whose top is at tap_top."""
        for cx in self.sources():
            rect(self.cell, METAL[1], cx - 0.08, tap_top - 0.5, cx + 0.08, self.y + 0.5)

    def low_rail(self):
        return self.y + 1.0

    def high_rail(self):
        return self.top - 2.0

    def sources(self):
        return self.columns[0::2]

    def drains(self):
        return self.columns[1::2]


def mos_width(size, ng=None):
    return 0.3 + (ng or size["ng"]) * (size["l"] + 0.38)


def resistor_heads(size):
    """rppd cell for a size, and its two heads' centres relative to the body's lower left corner."""
    bends = size.get("b", 0)
    # Shorten the legs by the kit model's allowance for each bend, so that the model sees the netlist's length
    leg = (size["l"] - bends * (2 / 1.85 * (size["w"] + 0.006) + 0.18)) / (bends + 1)
    device = pcell("rppd", w=size["w"], l=snap(leg), b=bends)
    heads = [it.shape().dbbox().transformed(it.dtrans()).center() for it in device.begin_shapes_rec(layout.layer(8, 2))]
    return device, heads


def resistor(cell, size, x, y, turn=0):
    """rppd with its body's lower left corner at (x, y), or its upper right one when turned; returns its two heads."""
    device, heads = resistor_heads(size)
    place(cell, device, x, y, turn)
    to_top = db.DTrans(turn, False, snap(x), snap(y))
    return sorted((round((to_top * head).x, 3), round((to_top * head).y, 3)) for head in heads)


def abba(pairs):
    """Side of each finger pair in the input array: ABBA repeated, cut to the pair count.

    The pair count, which equals the input's finger count per side, must be 2 mod 4 and at least 6, so that the
    half turn that draws side B maps every A pair onto a B pair.
    """
    assert pairs % 4 == 2 and pairs >= 6, \
        f"{pairs} finger pairs: ABBA maps onto BAAB under the half turn only for 2 mod 4 pairs, and at least 6"
    order = "".join("ABBA"[j % 4] for j in range(pairs))
    assert order.count("A") == order.count("B") == pairs // 2
    assert all(order[j] != order[pairs - 1 - j] for j in range(pairs)), "side B is not side A turned"
    return order


def split(size, parts_max):
    """Finger counts of the parts a device is drawn in, each no wider than parts_max."""
    parts = max(1, math.ceil(mos_width(size) / parts_max))
    while mos_width(size, math.ceil(size["ng"] / parts)) > parts_max:
        parts += 1
    base, extra = divmod(size["ng"], parts)
    return [base + (i < extra) for i in range(parts)]


def line_resistance(one, two, line):
    """Series resistance of a uniformly loaded line of resistance line, fed through one and two at its ends."""
    if math.isinf(two):
        return one + line / 3
    share = (two + line / 2) / (one + two + line)
    return share * (one + line / 2) - line / 6


def gate_resistance(geometry, show=True):
    """Series gate resistance of one input device, from the drawn poly, contacts, vias and metal."""
    g = geometry
    fingers = g["fingers"]

    # Distributed channel: R_poly/12 for a finger contacted at both ends
    poly_finger = SHEET["poly"] * g["finger_w"] / g["l"]

    # One finger's end: the poly from the channel to its contact, the contact, half the pair's stub and vias
    neck = SHEET["poly"] * CONTACT_LOW / g["l"]
    stub = {end: SHEET[1] * length / g["stub_w"] for end, length in g["stubs"].items()}
    end_ohm = {end: neck + CONTACT_OHM + 2 * (stub[end] + VIA_OHM / g["stub_vias"]) for end in stub}

    # Bus fed at its middle: each half carries its taps' current spread along it, so R_half/3 and the halves in parallel
    bus = SHEET[2] * g["bus_length"] / 2 / g["bus_w"] / 6

    # Feed from the port to each bus, and the via field onto it
    feed = {end: SHEET[3] * g["feed_length"][end] / g["feed_w"] + VIA_OHM / g["feed_vias"][end] for end in stub}

    one = feed["top"] + bus + end_ohm["top"] / fingers
    two = feed["bottom"] + bus + end_ohm["bottom"] / fingers
    channel = poly_finger / fingers
    # A line of resistance R fed through R1 and R2 at its ends: a (R1 + R/2) - R/6, with a = (R2 + R/2) / (R1 + R2 + R)
    total = line_resistance(one, two, channel)
    if show:
        print("input gate resistance per side:")
        print(f"  poly finger {g['finger_w']:g} um / {g['l']:g} um x {SHEET['poly']:g} ohm = {poly_finger:.1f} ohm, "
              f"R_poly/12 = {poly_finger / 12:.1f} ohm")
        print(f"  finger end: neck {neck:.1f} + contact {CONTACT_OHM:g} + 2 x (stub {stub['top']:.2f} or "
              f"{stub['bottom']:.2f} + {g['stub_vias']} vias {VIA_OHM / g['stub_vias']:.2f}) = {end_ohm['top']:.1f} top, "
              f"{end_ohm['bottom']:.1f} bottom ohm")
        print(f"  bus {bus:.2f} ohm, feed {feed['top']:.2f} top and {feed['bottom']:.2f} bottom ohm")
        print(f"  {fingers} fingers: R1 {one:.3f}, R2 {two:.3f}, channel {channel:.3f} ohm")
        print(f"  gate resistance = {total:.2f} ohm")
    return total


def draw(fingers_per_side, out):
    top = layout.create_cell("olotail_dualpre")
    side = layout.create_cell("olotail_dualpre_side")
    inputs, dummy = SIZES["input"], SIZES["dummy"]
    finger_w = inputs["w"] / inputs["ng"]
    assert dummy["w"] / dummy["ng"] == finger_w and dummy["l"] == inputs["l"], "dummies must match the input fingers"
    assert finger_w >= 5, "the drain rails need 5 um fingers"
    assert fingers_per_side % 2 == 0, "input fingers come in pairs around a shared drain"

    # Draw the input array, A and B finger pairs around shared drains in the order ABBA, a grounded dummy at each end
    pairs = abba(fingers_per_side)
    array_size = dict(w=finger_w * (2 * fingers_per_side + 2), l=inputs["l"], ng=2 * fingers_per_side + 2)
    array_width = mos_width(array_size)
    array = Mos(top, "nmos", array_size, -array_width / 2, -finger_w / 2)
    edge = finger_w / 2
    ground_columns = array.columns[0:1] + array.columns[1::2] + array.columns[-1:]
    array.rail(ground_columns, edge, reach=(0.8, 0.8))
    print(f"input array: {array_size['ng']} fingers, pairs {pairs}, {array_width:.2f} um wide")

    # Draw side A once. Side B is the same cell turned by 180 degrees about the array's centre, which the ABBA
    # order maps onto the B pairs, so both inputs, outputs and feedback networks are wired alike.
    a_pairs = [j for j, name in enumerate(pairs) if name == "A"]
    drain_rail = array.rail([array.columns[2 + 2 * j] for j in a_pairs], 2 * edge - 1.8, cell=side)
    pair_w = array.pitch + array.l
    stub_vias = 0
    for j in a_pairs:
        left = array.fingers[1 + 2 * j]
        for sign, bus in ((1, INNER_BUS), (-1, OUTER_BUS)):
            y0, middle = sign * edge, sign * (edge + sum(bus) / 2)
            rect(side, POLY, left, y0 + sign * BAR_GAP, left + pair_w, y0 + sign * BAR_TOP)
            for cx in (left + 0.15, left + pair_w - 0.15):
                rect(side, CONT, cx - 0.08, y0 + sign * CONTACT_LOW, cx + 0.08, y0 + sign * (CONTACT_LOW + 0.16))
            rect(side, METAL[1], left, y0 + sign * CONTACT_LOW, left + pair_w, middle + sign * 0.35)
            stub_vias = via_array(side, 1, left + 0.02, middle - 0.3, left + pair_w - 0.02, middle + 0.3)
    for sign, bus in ((1, INNER_BUS), (-1, OUTER_BUS)):
        rect(side, METAL[2], array.x, sign * (edge + bus[0]), array.right, sign * (edge + bus[1]))

    # Feed both buses from their middle with one Metal3 strap over the array
    feed_left, feed_right = FEED_X - FEED_WIDTH / 2, FEED_X + FEED_WIDTH / 2
    assert feed_left >= 0.25, "the two sides' feeds overlap"
    inner_pad = (edge + FEED_PAD_INNER, edge + INNER_BUS[1])
    outer_pad = (-(edge + FEED_PAD_OUTER), -(edge + OUTER_BUS[0]))
    assert inner_pad[0] >= drain_rail + 0.395 + 0.4, "the inner feed pad runs into the drain rail"
    feed_vias = {}
    for name, (low, high) in (("top", inner_pad), ("bottom", outer_pad)):
        rect(side, METAL[2], feed_left, low, feed_right, high)
        feed_vias[name] = via_array(side, 2, feed_left + 0.1, low + 0.1, feed_right - 0.1, high - 0.1)
    rect(side, METAL[3], feed_left, outer_pad[0], feed_right, inner_pad[1])
    port_y = (sum(inner_pad) + sum(outer_pad)) / 4
    geometry = dict(
        fingers=fingers_per_side, finger_w=finger_w, l=inputs["l"], stub_w=pair_w, stub_vias=stub_vias,
        stubs={"top": sum(INNER_BUS) / 2 - CONTACT_LOW, "bottom": sum(OUTER_BUS) / 2 - CONTACT_LOW},
        bus_length=array.right - array.x, bus_w=INNER_BUS[1] - INNER_BUS[0], feed_w=FEED_WIDTH,
        feed_length={"top": sum(inner_pad) / 2 - port_y, "bottom": port_y - sum(outer_pad) / 2}, feed_vias=feed_vias)
    gate_ohm = gate_resistance(geometry)

    # Ground the left dummy's gate to a Metal1 spine left of the array
    spine = (array.x - 0.74, array.x - 0.34)
    spine_x = sum(spine) / 2
    dummy_left = array.fingers[0]
    rect(side, POLY, spine[1] + 0.1, edge + BAR_GAP, dummy_left + array.l, edge + BAR_TOP)
    contact_x = spine[1] + 0.3
    rect(side, CONT, contact_x - 0.08, edge + CONTACT_LOW, contact_x + 0.08, edge + CONTACT_LOW + 0.16)
    rect(side, METAL[1], spine[0], edge + CONTACT_LOW, contact_x + 0.15, edge + CONTACT_LOW + 0.16)
    vias(side, spine_x, 0.0, 1, 2)

    # Tie the substrate
    tap_y = edge + TAP_GAP
    place(side, pcell("ptap1", w=snap(array.right - spine[0]), l=0.8), spine[0], tap_y)

    # Place the cascode, then the booster, with their tops aligned so that their gate bars share one line.
    # The booster's sources reach the substrate tie below it directly.
    row_top = tap_y + 2.0 + max(SIZES[name]["w"] / SIZES[name]["ng"] for name in ("booster", "cascode"))
    cascode = Mos(side, "nmos", SIZES["cascode"], array.x, row_top - SIZES["cascode"]["w"] / SIZES["cascode"]["ng"])
    booster = Mos(side, "nmos", SIZES["booster"], cascode.right + 2.0, row_top - SIZES["booster"]["w"] / SIZES["booster"]["ng"])
    booster.rail(booster.sources(), 1.0)
    booster.tie_sources(tap_y + 0.8)
    rect(side, METAL[1], spine[0], -0.6, spine[1], tap_y + 0.6)
    vcn_rail = booster.rail(booster.drains(), booster.h - 2.0)
    booster.gate()
    cascode_sources = cascode.rail(cascode.sources(), 1.0)
    pre_rail = cascode.rail(cascode.drains(), cascode.h - 2.0)
    cascode_bar = cascode.gate()

    # Pack the PMOS devices into rows in one well, the bleed below, the output source and load above
    well_y = max(booster.gate_y, cascode.gate_y) + 1.35
    row_y = well_y + 2.5
    x0 = array.x + 0.2
    rows, parts, taps = [], {"bleed": [], "output": [], "load": []}, [well_y + 0.6]
    for names in (("bleed",), ("output", "load")):
        queue = [(name, ng) for name in names for ng in split(SIZES[name], MAX_ROW)]
        while queue:
            # Add a well tie row after every two PMOS rows, for the latch-up rule's 20 um to a tie
            if len(rows) >= 2 and len(rows) % 2 == 0 and row_y - taps[-1] > 20.0:
                taps.append(row_y)
                row_y += 1.9
            x, row = x0, []
            while queue and (not row or x + mos_width(SIZES[queue[0][0]], queue[0][1]) <= x0 + MAX_ROW):
                row.append(queue.pop(0))
                x += mos_width(SIZES[row[-1][0]], row[-1][1]) + 2.2

            # Align the tops in a row, so that its gate bars share one line
            row_top = row_y + max(SIZES[name]["w"] / SIZES[name]["ng"] for name, _ in row)
            x = x0
            for index, (name, ng) in enumerate(row):
                size = SIZES[name]
                row[index] = Mos(side, "pmos", size, x, row_top - size["w"] / size["ng"], ng=ng)
                parts[name].append(row[index])
                x = row[index].right + 2.2
            rows.append(row)
            row_y = max(device.gate_y for device in row) + 1.35
    taps.append(row_y)
    well_top = row_y + 1.0 + 0.6
    pmos_right = max(device.right for row in rows for device in row)

    # Rails: bleed drains (da) low, sources high; output sources low, drains (pre_a) high; load drains (vcna) low
    for device in parts["bleed"] + parts["load"]:
        device.rail(device.drains(), 1.0)
        device.rail(device.sources(), device.h - 2.0)
    for device in parts["output"]:
        device.rail(device.sources(), 1.0)
        device.rail(device.drains(), device.h - 2.0)
    lines = {"bm": [], "pm": []}
    for row in rows:
        net = "bm" if row[0] in parts["bleed"] else "pm"
        lines[net].append(max(device.gate_y for device in row))
        for device in row:
            device.gate()

    # Choose the Metal3 risers inside the devices they join, clear of the feeds
    def inside(devices, margin=1.0):
        low, high = max(d.x for d in devices) + margin, min(d.right for d in devices) - margin
        assert low <= high, "devices joined by one riser do not overlap"
        return low, high

    def free(low, high, taken, feeds=False, downward=False):
        steps = int((high - low) / 0.1 + 1e-6) + 1
        for k in range(steps):
            x = snap(high - 0.1 * k if downward else low + 0.1 * k)
            if all(abs(x - other) >= 1.2 - 1e-6 for other in taken) and \
                    not (feeds and any(abs(x - feed) <= FEED_WIDTH / 2 + 1.0 for feed in (FEED_X, -FEED_X))):
                return x
        sys.exit(f"no room for a riser between {low:.2f} and {high:.2f}")

    risers = {}
    risers["da"] = free(*inside([booster] + parts["bleed"]), [], feeds=True)
    low, high = inside([cascode] + parts["output"])
    risers["pre"] = free(low, high, risers.values(), downward=True)
    low, high = inside([cascode])
    risers["da2"] = free(max(low, array.x + 1.0), min(high, array.right - 1.0), risers.values(), feeds=True)
    low, high = inside(parts["output"])
    low, high = inside(parts["load"], 0.4)
    risers["vcn"] = free(low, high, risers.values(), downward=True)
    vcn_x = free(booster.x + 1.0, booster.right - 1.0, risers.values(), downward=True)

    # Place the source resistors above the well from the left, each over a riser from its device, taking the
    # device whose span ends first before the others
    resistor_y = well_top + 1.8
    heads, right = {}, x0 - 1.5
    order = sorted((("pba", "bleed_res", parts["bleed"]), ("psa", "output_res", parts["output"]),
                    ("pla", "load_res", parts["load"])), key=lambda item: inside(item[2], 0.4)[1])
    for name, size_name, devices in order:
        width = SIZES[size_name]["w"]
        edge_room = min(0.4, width / 2 - 0.1)
        low, high = inside(devices, 0.4)
        risers[name] = free(max(low, right + 1.5 + edge_room), high, list(risers.values()) + [vcn_x])
        left = max(right + 1.5, risers[name] - width / 2)
        assert left <= risers[name] - edge_room + 1e-6, f"no room for {size_name} over its riser"
        heads[name] = resistor(side, SIZES[size_name], left, resistor_y)
        right = left + width

    # Well and its ties
    well_left = array.x - 0.3
    tie_x = max(pmos_right, right) + 1.0
    rect(side, NWELL, well_left, well_y, tie_x + 1.5, well_top)
    for y in taps:
        place(side, pcell("ntap1", w=snap(tie_x - array.x), l=1.0), array.x, y)
        rect(side, METAL[1], tie_x - 0.4, y, tie_x + 1.0, y + 1.0)

    # Run the bias gate lines across both sides
    line_end = max(-(array.x - 2.0), tie_x + 1.5, array.right + 2.0, booster.right + 1.0) + 2.4
    for net, heights in lines.items():
        for y in heights:
            wire(side, 2, -line_end, y, line_end, y, 0.4)
            for device in (d for row in rows for d in row if d.gate_y == y):
                for i in range(int((device.right - device.x - 1.0) / 3.0) + 1):
                    vias(side, device.x + 0.5 + i * 3.0, y, 1, 2)

    # Keep the Metal3 risers apart
    xs = sorted(list(risers.values()) + [vcn_x])
    assert all(b - a >= 1.2 - 1e-6 for a, b in zip(xs, xs[1:])), f"Metal3 risers too close: {risers}"
    for name in ("da", "da2"):
        assert abs(abs(risers[name]) - FEED_X) > FEED_WIDTH / 2 + 0.9, f"riser {name} crosses a feed"

    # Wire da: the array's drain rail to the bleed drains and booster gate, and to the cascode source
    bleed_drains = [d.low_rail() for d in parts["bleed"]]
    wire(side, 3, risers["da"], drain_rail, risers["da"], max(bleed_drains))
    for y in [drain_rail] + bleed_drains:
        vias(side, risers["da"], y, 2, 3)
    # Land da on the booster gate above the vcna line, which runs along the gate bars
    rect(side, METAL[1], risers["da"] - 0.195, booster.gate_y, risers["da"] + 0.195, booster.gate_y + 1.0)
    vias(side, risers["da"], booster.gate_y + 0.8, 1, 3)
    wire(side, 3, risers["da2"], drain_rail, risers["da2"], cascode_sources)
    for y in (drain_rail, cascode_sources):
        vias(side, risers["da2"], y, 2, 3)

    # Wire vcna: booster drains up to the cascode gate line, across to the load
    wire(side, 3, vcn_x, vcn_rail, vcn_x, cascode.gate_y)
    vias(side, vcn_x, vcn_rail, 2, 3)
    vias(side, vcn_x, cascode.gate_y, 2, 3)
    vcn_span = (min(vcn_x, risers["vcn"], cascode_bar[0]), max(vcn_x, risers["vcn"], cascode_bar[1]))
    wire(side, 2, vcn_span[0], cascode.gate_y, vcn_span[1], cascode.gate_y, 0.4)
    for i in range(int((cascode_bar[1] - cascode_bar[0] - 0.6) / 2.0) + 1):
        vias(side, cascode_bar[0] + 0.3 + i * 2.0, cascode.gate_y, 1, 2)
    load_drains = [d.low_rail() for d in parts["load"]]
    wire(side, 3, risers["vcn"], cascode.gate_y, risers["vcn"], max(load_drains))
    vias(side, risers["vcn"], cascode.gate_y, 2, 3)
    for y in load_drains:
        vias(side, risers["vcn"], y, 2, 3)

    # Wire the PMOS sources to their resistors
    for name, devices, rail in (("pba", parts["bleed"], "high"), ("psa", parts["output"], "low"),
                                ("pla", parts["load"], "high")):
        ys = [d.high_rail() if rail == "high" else d.low_rail() for d in devices]
        head_y = heads[name][0][1]
        wire(side, 3, risers[name], min(ys), risers[name], head_y)
        for y in ys:
            vias(side, risers[name], y, 2, 3)
        vias(side, risers[name], head_y, 1, 3)

    # Wire the supply to the resistors' top heads and the well ties
    supply_y = max(head[1][1] for head in heads.values()) + 1.5
    side_right = max(tie_x + 1.0, line_end)
    rect(side, METAL[1], -line_end, supply_y - 1.0, side_right, supply_y + 1.0)
    for head in heads.values():
        x, y = head[1]
        rect(side, METAL[1], x - 0.4, y, x + 0.4, supply_y)
    rect(side, METAL[1], tie_x, well_y + 0.6, tie_x + 1.0, supply_y)

    # Wire pre_a: the cascode drains to the output drains, and on Metal4 to the feedback network
    out_rails = [d.high_rail() for d in parts["output"]]
    pre_y = max(out_rails)
    wire(side, 3, risers["pre"], pre_rail, risers["pre"], pre_y)
    for y in [pre_rail] + [y for y in out_rails if y != pre_y]:
        vias(side, risers["pre"], y, 2, 3)
    vias(side, risers["pre"], pre_y, 2, 4)

    # Place Rf right of the gate lines with its heads on the pre_a line, and Cf beside it
    rf_device, rf_heads = resistor_heads(SIZES["rf"])
    rf_box = rf_device.dbbox()
    rf_right = line_end + 2.0 + rf_box.right
    rf_top = pre_y + min(head.y for head in rf_heads)
    rf = resistor(side, SIZES["rf"], rf_right, rf_top, turn=2)
    assert abs(rf[0][1] - rf[1][1]) < 0.05, "Rf needs an even number of legs"
    assert rf_top - rf_box.top > 1.0, "Rf reaches the other side"
    cf_size = SIZES["cf"]
    cf_x = rf_right + 2.5
    cf_y = pre_y + 0.5 - cf_size["l"]
    place(side, pcell("cmim", w=cf_size["w"], l=cf_size["l"]), cf_x, cf_y)
    wire(side, 4, risers["pre"], pre_y, cf_x - 0.35, pre_y, 0.8)
    vias(side, rf[0][0], rf[0][1], 1, 4)

    # Bottom plate on pre_a, so its plate capacitance loads the output rather than the input
    vias(side, cf_x - 0.35, pre_y, 4, 5)

    # Top plate to fb_a through a TopMetal1 strap below the capacitor
    fb_x = rf[1][0]
    fb_y = cf_y - 2.5
    stack_x = cf_x + 3.0
    vias(side, fb_x, rf[1][1], 1, 3)
    wire(side, 3, fb_x, rf[1][1], fb_x, fb_y)
    wire(side, 3, fb_x, fb_y, stack_x, fb_y)
    place(side, pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2), stack_x, fb_y)
    rect(side, TM1, stack_x - 1.0, fb_y - 0.82, stack_x + 1.0, cf_y + 2.0)

    place(top, side, 0.0, 0.0)
    place(top, side, 0.0, 0.0, turn=2)

    # Bias block left of the trunks: the old placement, shifted to the side's rows
    pm_trunk, bm_trunk = -line_end + 0.4, -line_end + 1.4
    dx, dy = pm_trunk + 28.4, tap_y - 7.0

    def at(x, y=None):
        return (x + dx) if y is None else (x + dx, y + dy)

    # Draw the shared bias mirrors
    mirror_in = Mos(top, "nmos", SIZES["mirror_in"], *at(-56.0, 9.0))
    mirror_pm = Mos(top, "nmos", SIZES["mirror"], *at(-52.0, 9.0))
    mirror_bm = Mos(top, "nmos", SIZES["mirror"], *at(-41.5, 9.0))
    for mirror in (mirror_in, mirror_pm, mirror_bm):
        mirror.rail(mirror.sources(), 1.0)
        mirror.rail(mirror.drains(), 3.0)
        mirror.gate()
    for mirror in (mirror_in, mirror_pm, mirror_bm):
        mirror.tie_sources(tap_y + 0.8)
    rect(top, METAL[1], mirror_in.x, mirror_in.gate_y - 0.15, mirror_bm.right, mirror_in.gate_y + 0.15)
    wire(top, 2, mirror_in.x + 0.8, mirror_in.y + 3.0, mirror_in.x + 0.8, mirror_in.gate_y, 0.4)
    vias(top, mirror_in.x + 0.8, mirror_in.gate_y, 1, 2)
    place(top, pcell("ptap1", w=23.0, l=0.8), mirror_in.x, tap_y)
    rect(top, METAL[1], mirror_in.x + 22.8, tap_y + 0.1, spine[0] + 0.1, tap_y + 0.7)

    # Place the masters and clamps
    rect(top, NWELL, *at(-51.5, 22.5), *at(-31.8, 37.9))
    place(top, pcell("ntap1", w=18.0, l=1.0), *at(-50.5, 36.0))
    master_pm = Mos(top, "pmos", SIZES["master"], *at(-50.5, 23.5))
    master_bm = Mos(top, "pmos", SIZES["master"], *at(-40.5, 23.5))
    for master in (master_pm, master_bm):
        master.rail(master.drains(), 1.0)
        master.rail(master.sources(), 8.0)
        master.gate()
    clamp_pm = Mos(top, "pmos", SIZES["clamp"], *at(-43.6, 27.5))
    clamp_bm = Mos(top, "pmos", SIZES["clamp"], *at(-33.8, 27.5))
    clamp_pm.rail(clamp_pm.drains(), 1.5, 1, reach=(4.1, 0.3))
    clamp_bm.rail(clamp_bm.drains(), 1.5, 1, reach=(3.9, 0.3))
    for clamp in (clamp_pm, clamp_bm):
        clamp.rail(clamp.sources(), 0.5, 1)
        clamp.gate()
        vias(top, (clamp.x + clamp.right) / 2, clamp.gate_y, 1, 2)
    wire(top, 2, *at(-43.9, 28.0), *at(-32.69, 28.0), 0.39)
    wire(top, 2, *at(-43.9, 30.15), *at(-32.5, 30.15), 0.4)

    # Run pm and bm to the trunks, which join both sides' gate lines
    for x, line, ends in ((at(-47.5), max(lines["pm"]), (12.0, 24.5, 29.0)), (at(-37.5), lines["bm"][0], (12.0, 24.5, 29.0))):
        wire(top, 3, x, ends[0] + dy, x, line)
        for y in ends:
            vias(top, x, y + dy, 2, 3)
        vias(top, x, line, 2, 3)
        wire(top, 2, x - 0.2, line, -line_end, line, 0.4)
    vias(top, at(-37.5), 34.15 + dy, 1, 3)
    vias(top, at(-47.5), 34.15 + dy, 1, 3)
    for x, heights in ((bm_trunk, lines["bm"]), (pm_trunk, lines["pm"])):
        wire(top, 3, x, -max(heights), x, max(heights))
        for y in heights:
            vias(top, x, y, 2, 3)
            vias(top, x, -y, 2, 3)

    # Wire the master resistors and supply
    master_pm_res = resistor(top, SIZES["master_res"], *at(-46.0, 40.0))
    master_bm_res = resistor(top, SIZES["bleed_master_res"], *at(-36.0, 40.0))
    for x, res in ((at(-45.5), master_pm_res), (at(-35.5), master_bm_res)):
        wire(top, 3, x, 31.5 + dy, x, res[0][1])
        vias(top, x, 31.5 + dy, 2, 3)
        vias(top, x, res[0][1], 1, 3)
        rect(top, METAL[1], res[1][0] - 0.4, res[1][1], res[1][0] + 0.4, supply_y)
    wire(top, 3, at(-42.0), 28.0 + dy, at(-42.0), supply_y)
    vias(top, at(-42.0), 28.0 + dy, 2, 3)
    vias(top, at(-42.0), 36.5 + dy, 1, 3)
    vias(top, at(-42.0), supply_y, 1, 3)
    rect(top, METAL[1], mirror_in.x - 1.0, supply_y - 1.0, -line_end, supply_y + 1.0)

    # Place the gate-line decoupling right of the lines, on side B's line ends
    stack_x = line_end + 2.0
    cap_x = stack_x + 3.0
    cap_top = 0.0
    caps = []
    for name, line in (("cbm", lines["bm"][0]), ("cpm", max(lines["pm"]))):
        size = SIZES[name]
        y = min(-line - size["l"] / 2, cap_top - 2.0 - size["l"])
        assert y + 1.0 <= -line <= y + size["l"] - 1.0, f"{name} cannot reach its gate line"
        place(top, pcell("cmim", w=size["w"], l=size["l"]), cap_x, y)
        # Overlap the strap 2 um into the plate, since the PCell insets its TopMetal1 from the MIM edge
        rect(top, TM1, stack_x - 0.82, -line - 0.85, cap_x + 2.0, -line + 0.85)
        place(top, pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2), stack_x, -line)
        wire(top, 2, line_end, -line, stack_x + 0.4, -line, 0.4)
        caps.append((y, size))
        cap_top = y - 0.6

    # Tie the decoupling's bottom plates and both sides' supply rails together on the right
    supply_x = max(cap_x + min(size["w"] for _, size in caps) - 2.0, cf_x + 3.0 + 2.0)
    assert all(supply_x <= cap_x + size["w"] - 1.0 for _, size in caps)
    for y, size in caps:
        vias(top, supply_x, y + size["l"] / 2, 3, 5, 2, 2)
    rect(top, METAL[1], side_right, supply_y - 1.0, supply_x + 1.0, supply_y + 1.0)
    rect(top, METAL[1], line_end, -supply_y - 1.0, supply_x + 1.0, -supply_y + 1.0)
    wire(top, 3, supply_x, -supply_y, supply_x, supply_y, 1.0)
    for y in (supply_y, -supply_y):
        vias(top, supply_x, y, 1, 3, 2, 2)

    # Label the ports
    for text, level, x, y in (("vdd", 1, 0.0, supply_y), ("vss", 2, spine_x, 0.0), ("ib", 2, mirror_in.x + 0.8, mirror_in.y + 3.0),
                              ("en", 2, at(-38.0), 30.15 + dy), ("in_a", 3, FEED_X, port_y),
                              ("fb_a", 3, fb_x, fb_y + 2.0), ("pre_a", 4, cf_x - 4.0, pre_y),
                              ("da", 3, risers["da"], (drain_rail + max(bleed_drains)) / 2)):
        label(top, text, level, x, y)
        if text.endswith("_a"):
            label(top, text[:-1] + "b", level, -x, -y)
        elif text == "da":
            label(top, "db", level, -x, -y)

    # Write the GDS
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"wrote {out}: {box.width():.1f} x {box.height():.1f} um")
    return gate_ohm


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw olotail_dualpre")
    parser.add_argument("--fingers", type=int, default=SIZES["input"]["ng"], help="input fingers per side")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()
    draw(arguments.fingers, arguments.out)
