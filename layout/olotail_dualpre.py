# olotail dual preamplifier layout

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
    "input":      dict(w=500, l=0.13, ng=50),   # XM1a, XM1b
    "dummy":      dict(w=10, l=0.13, ng=1),     # one at each end of the input array
    "bleed":      dict(w=520, l=1, ng=52),      # XMba, XMbb
    "bleed_res":  dict(w=13, l=19.2),           # XRba, XRbb
    "cascode":    dict(w=150, l=0.13, ng=15),   # XM2a, XM2b
    "booster":    dict(w=100, l=1, ng=10),      # XMxa, XMxb
    "load":       dict(w=40, l=1, ng=4),        # XMla, XMlb
    "load_res":   dict(w=1, l=6.7),             # XRla, XRlb
    "output":     dict(w=280, l=1, ng=28),      # XM3a, XM3b
    "output_res": dict(w=7, l=6.7),             # XRsa, XRsb
    "rf":         dict(w=0.5, l=192, b=3),      # XRfa, XRfb, folded into b + 1 legs
    "cf":         dict(w=25.8, l=25.8),         # XCfa, XCfb
    "mirror_in":  dict(w=4, l=1, ng=1),         # XMn0
    "mirror":     dict(w=24, l=1, ng=6),        # XMn1, XMn2
    "master":     dict(w=40, l=1, ng=4),        # XMp0, XMp1
    "master_res": dict(w=1, l=6.7),             # XRp0
    "bleed_master_res": dict(w=1, l=19.2),      # XRp1
    "clamp":      dict(w=2, l=0.13, ng=1),      # XMcl, XMcm
    "cpm":        dict(w=40, l=40),             # XCpm
    "cbm":        dict(w=20, l=20),             # XCbm
}

layout = db.Layout()
layout.dbu = 0.001
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
POLY, CONT, NWELL, TM1 = (5, 0), (6, 0), (31, 0), (126, 0)
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
pcells = {}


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
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def place(cell, child, x, y, turn=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turn, False, x, y)))


def vias(cell, x, y, bottom, top, rows=1, columns=1):
    """Via stack centred at (x, y) from metal bottom to metal top."""
    pitch = 0.41
    half_x = 0.095 + 0.1 + pitch * (columns - 1) / 2
    half_y = 0.095 + 0.1 + pitch * (rows - 1) / 2
    for level in range(bottom, top + 1):
        rect(cell, METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(bottom, top):
        for i in range(columns):
            for j in range(rows):
                cx = x + pitch * (i - (columns - 1) / 2)
                cy = y + pitch * (j - (rows - 1) / 2)
                rect(cell, VIA[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def label(cell, text, level, x, y):
    cell.shapes(layout.layer(*LABEL[level])).insert(db.DText(text, db.DTrans(x, y)))


class Mos:
    """A PCell transistor with its active's lower left corner at (x, y)."""

    def __init__(self, cell, kind, size, x, y, ng=None):
        ng = ng or size["ng"]
        self.cell, self.x, self.y, self.l = cell, x, y, size["l"]
        self.h = size["w"] / size["ng"]
        self.pitch = self.l + 0.38
        self.columns = [x + 0.15 + i * self.pitch for i in range(ng + 1)]
        self.fingers = [x + 0.34 + i * self.pitch for i in range(ng)]
        self.right = x + 0.3 + ng * self.pitch
        place(cell, pcell(kind, w=self.h * ng, l=self.l, ng=ng), x, y)

    def gate(self, fingers=None, top=True, cell=None):
        """Poly bar over the chosen fingers, with contacts and a Metal1 bar; returns its extent and centre line."""
        cell = cell or self.cell
        fingers = self.fingers if fingers is None else fingers
        sign, edge = (1, self.y + self.h) if top else (-1, self.y)
        for left in fingers:
            rect(cell, POLY, left, edge, left + self.l, edge + sign * 0.85)
        left = min(fingers[0], (fingers[0] + fingers[-1] + self.l) / 2 - 0.25)
        right = max(fingers[-1] + self.l, (fingers[0] + fingers[-1] + self.l) / 2 + 0.25)
        rect(cell, POLY, left, edge + sign * 0.45, right, edge + sign * 0.85)
        middle = edge + sign * 0.65
        count = max(1, int((right - left - 0.24) / 0.5) + 1)
        step = (right - left - 0.4) / max(count - 1, 1)
        for i in range(count):
            cx = round((left + 0.2 + i * step if count > 1 else (left + right) / 2) / 0.005) * 0.005
            rect(cell, CONT, cx - 0.08, middle - 0.08, cx + 0.08, middle + 0.08)
        rect(cell, METAL[1], left, middle - 0.15, right, middle + 0.15)
        return left, right, middle

    def rail(self, columns, height, vias_high=2, reach=(0.3, 0.3), cell=None):
        """Metal2 rail across the device at local height, tied to the given contact columns."""
        cell = cell or self.cell
        y = self.y + height
        half = 0.095 + 0.1 + 0.41 * (vias_high - 1) / 2
        rect(cell, METAL[2], self.x - reach[0], y - half, self.right + reach[1], y + half)
        for cx in columns:
            rect(cell, METAL[1], cx - 0.145, y - half, cx + 0.145, y + half)
            for j in range(vias_high):
                cy = y + 0.41 * (j - (vias_high - 1) / 2)
                rect(cell, VIA[1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        return y

    def sources(self):
        return self.columns[0::2]

    def drains(self):
        return self.columns[1::2]


def resistor(cell, size, x, y, turn=0):
    """rppd with its body's lower left corner at (x, y), or its upper right one when turned; returns its two heads."""
    bends = size.get("b", 0)
    # Shorten the legs by the kit model's allowance for each bend, so that the model sees the netlist's length
    leg = (size["l"] - bends * (2 / 1.85 * (size["w"] + 0.006) + 0.18)) / (bends + 1)
    device = pcell("rppd", w=size["w"], l=round(leg / 0.005) * 0.005, b=bends)
    place(cell, device, x, y, turn)
    to_top = db.DTrans(turn, False, x, y)
    heads = [(to_top * it.shape().bbox().transformed(it.trans()).to_dtype(layout.dbu)).center()
             for it in device.begin_shapes_rec(layout.layer(8, 2))]
    return sorted((round(head.x, 3), round(head.y, 3)) for head in heads)


def wire(cell, level, x1, y1, x2, y2, width=0.5):
    """Straight wire between two points on one metal."""
    half = width / 2
    rect(cell, METAL[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


top = layout.create_cell("olotail_dualpre")
side = layout.create_cell("olotail_dualpre_side")

# Draw the input array, A and B finger pairs around shared drains in the order ABBA, a grounded dummy at each end
pairs = ("ABBA" * 13)[:SIZES["input"]["ng"]]
array_size = dict(w=2 * SIZES["input"]["w"] + 2 * SIZES["dummy"]["w"], l=SIZES["input"]["l"],
                  ng=2 * SIZES["input"]["ng"] + 2 * SIZES["dummy"]["ng"])
array_width = 0.3 + array_size["ng"] * (array_size["l"] + 0.38)
array = Mos(top, "nmos", array_size, -array_width / 2, -5.0)
ground_columns = array.columns[0:1] + array.columns[1::2] + array.columns[-1:]
array.rail(ground_columns, 5.0, reach=(0.8, 0.8))
print(f"input array: {array_size['ng']} fingers, {array_width:.2f} um wide")

# Draw side A once. Side B is the same cell turned by 180 degrees about the array's centre, which the ABBA
# order maps onto the B pairs, so both inputs, outputs and feedback networks are wired alike.
a_pairs = [j for j, side_name in enumerate(pairs) if side_name == "A"]
a_drains = [array.columns[2 + 2 * j] for j in a_pairs]
array.rail(a_drains, 8.2, reach=(0.3, 0.3), cell=side)
for j in a_pairs:
    array.gate([array.fingers[1 + 2 * j], array.fingers[2 + 2 * j]], cell=side)
rect(side, METAL[1], array.fingers[1], 5.5, 27.0, 6.3)

# Ground the left dummy
dummy = array.fingers[0]
rect(side, POLY, dummy, 5.0, dummy + array.l, 5.85)
rect(side, POLY, -26.95, 5.45, dummy + array.l, 5.85)
rect(side, CONT, -26.78, 5.57, -26.62, 5.73)
rect(side, METAL[1], -26.9, -0.7, -26.5, 10.45)
vias(side, -26.7, 0.0, 1, 2)

# Tie the substrate
place(side, pcell("ptap1", w=51.0, l=0.8), -25.5, 7.0)
rect(side, METAL[1], -26.9, 7.1, -25.2, 7.7)

# Place the booster and cascode
booster = Mos(side, "nmos", SIZES["booster"], -22.0, 9.0)
booster.rail(booster.sources(), 1.0, reach=(4.9, 0.3))
vias(side, -26.7, 10.0, 1, 2)
booster.rail(booster.drains(), 8.0)
booster.gate()
cascode = Mos(side, "nmos", SIZES["cascode"], -3.0, 9.0)
cascode.rail(cascode.sources(), 1.0)
cascode.rail(cascode.drains(), 8.0)
cascode.gate()

# Place the PMOS rows in one well
rect(side, NWELL, -26.2, 21.0, 25.8, 61.2)
for y in (21.6, 59.5):
    place(side, pcell("ntap1", w=49.8, l=1.0), -25.5, y)
    rect(side, METAL[1], 23.9, y, 25.3, y + 1.0)
rect(side, METAL[1], 24.3, 21.6, 25.3, 86.0)
bleed_lines = []
for y in (23.5, 35.5):
    bleed = Mos(side, "pmos", SIZES["bleed"], -24.0, y, ng=SIZES["bleed"]["ng"] // 2)
    bleed.rail(bleed.drains(), 1.0)
    bleed.rail(bleed.sources(), 8.0)
    bleed_lines.append(bleed.gate())
output = Mos(side, "pmos", SIZES["output"], -24.0, 47.5)
output.rail(output.sources(), 1.0)
output.rail(output.drains(), 8.0)
load = Mos(side, "pmos", SIZES["load"], 17.0, 47.5)
load.rail(load.drains(), 1.0)
load.rail(load.sources(), 8.0)
output.gate()
load.gate()
rect(side, METAL[1], output.fingers[0], 58.0, load.right - 0.3, 58.3)

# Run the bias gate lines
for (left, right, y), step in ((line, 3.0) for line in bleed_lines + [(output.fingers[0], load.right - 0.3, 58.15)]):
    wire(side, 2, -28.8, y, 28.8, y, 0.4)
    for i in range(int((right - left) / step) + 1):
        vias(side, left + 0.5 + i * step, y, 1, 2)

# Place the source resistors
bleed_res = resistor(side, SIZES["bleed_res"], -24.0, 63.0)
output_res = resistor(side, SIZES["output_res"], -8.0, 63.0)
load_res = resistor(side, SIZES["load_res"], 18.0, 63.0)
rect(side, METAL[1], -26.5, 84.0, 26.5, 86.0)
for (x, _), (_, y) in ((bleed_res[1], bleed_res[1]), (output_res[1], output_res[1]), (load_res[1], load_res[1])):
    rect(side, METAL[1], x - 0.4, y, x + 0.4, 84.5)

# Wire da
wire(side, 3, -12.0, 3.2, -12.0, 36.5)
for y in (3.2, 24.5, 36.5):
    vias(side, -12.0, y, 2, 3)
vias(side, -12.0, 19.65, 1, 3)
wire(side, 3, 1.0, 3.2, 1.0, 10.0)
vias(side, 1.0, 3.2, 2, 3)
vias(side, 1.0, 10.0, 2, 3)

# Wire vcna
wire(side, 2, -9.2, 19.65, 20.2, 19.65, 0.4)
for x in (-2.0, 0.0, 2.0, 4.0):
    vias(side, x, 19.65, 1, 2)
wire(side, 3, -9.0, 17.0, -9.0, 19.65)
vias(side, -9.0, 17.0, 2, 3)
vias(side, -9.0, 19.65, 2, 3)
wire(side, 3, 20.0, 19.65, 20.0, 48.5)
vias(side, 20.0, 19.65, 2, 3)
vias(side, 20.0, 48.5, 2, 3)

# Wire the PMOS sources
for x, rows, head in ((-20.0, (31.5, 43.5), bleed_res[0]), (-5.0, (48.5,), output_res[0]), (18.5, (55.5,), load_res[0])):
    wire(side, 3, x, rows[0], x, head[1])
    for y in rows:
        vias(side, x, y, 2, 3)
    vias(side, x, head[1], 1, 3)

# Wire pre_a and the feedback network
wire(side, 3, 3.5, 17.0, 3.5, 55.5)
vias(side, 3.5, 17.0, 2, 3)
vias(side, 3.5, 55.5, 2, 4)
rf = resistor(side, SIZES["rf"], 31.54, 55.0, turn=2)
cf_x, cf_y = 33.2, 8.0
place(side, pcell("cmim", w=SIZES["cf"]["w"], l=SIZES["cf"]["l"]), cf_x, cf_y)
wire(side, 4, 3.5, 55.5, 50.0, 55.5, 0.8)
vias(side, rf[0][0], rf[0][1], 1, 4)
rect(side, TM1, 48.0, cf_y + SIZES["cf"]["l"] - 1.0, 52.0, 56.5)
place(side, pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2), 50.0, 55.5)

# Wire fb_a to the bottom plate
fb_x = rf[1][0]
vias(side, fb_x, rf[1][1], 1, 3)
wire(side, 3, fb_x, rf[1][1], fb_x, 33.0)
wire(side, 3, fb_x, 33.0, cf_x - 0.35, 33.0)
vias(side, cf_x - 0.35, 33.0, 3, 5)

place(top, side, 0.0, 0.0)
place(top, side, 0.0, 0.0, turn=2)

# Draw the shared bias mirrors
mirror_in = Mos(top, "nmos", SIZES["mirror_in"], -56.0, 9.0)
mirror_pm = Mos(top, "nmos", SIZES["mirror"], -52.0, 9.0)
mirror_bm = Mos(top, "nmos", SIZES["mirror"], -41.5, 9.0)
for mirror in (mirror_in, mirror_pm, mirror_bm):
    mirror.rail(mirror.sources(), 1.0)
    mirror.rail(mirror.drains(), 3.0)
    mirror.gate()
wire(top, 2, -56.0, 10.0, -26.9, 10.0, 0.8)
rect(top, METAL[1], -56.0, 13.5, mirror_bm.right, 13.8)
wire(top, 2, -55.2, 12.0, -55.2, 13.65, 0.4)
vias(top, -55.2, 13.65, 1, 2)
place(top, pcell("ptap1", w=23.0, l=0.8), -56.0, 7.0)
rect(top, METAL[1], -33.2, 7.1, -26.9, 7.7)

# Place the masters and clamps
rect(top, NWELL, -51.5, 22.5, -31.8, 37.9)
place(top, pcell("ntap1", w=18.0, l=1.0), -50.5, 36.0)
master_pm = Mos(top, "pmos", SIZES["master"], -50.5, 23.5)
master_bm = Mos(top, "pmos", SIZES["master"], -40.5, 23.5)
for master in (master_pm, master_bm):
    master.rail(master.drains(), 1.0)
    master.rail(master.sources(), 8.0)
    master.gate()
clamp_pm = Mos(top, "pmos", SIZES["clamp"], -43.6, 27.5)
clamp_bm = Mos(top, "pmos", SIZES["clamp"], -33.8, 27.5)
clamp_pm.rail(clamp_pm.drains(), 1.5, 1, reach=(4.1, 0.3))
clamp_bm.rail(clamp_bm.drains(), 1.5, 1, reach=(3.9, 0.3))
for clamp in (clamp_pm, clamp_bm):
    clamp.rail(clamp.sources(), 0.5, 1)
    clamp.gate()
    vias(top, (clamp.x + clamp.right) / 2, 30.15, 1, 2)
wire(top, 2, -43.9, 28.0, -32.69, 28.0, 0.39)
wire(top, 2, -43.9, 30.15, -32.5, 30.15, 0.4)

# Run pm and bm to the trunks
for x, ends in ((-47.5, (12.0, 24.5, 29.0, 58.15)), (-37.5, (12.0, 24.5, 29.0, 34.15))):
    wire(top, 3, x, ends[0], x, ends[-1])
    for y in ends:
        vias(top, x, y, 2, 3)
    vias(top, x, 34.15, 1, 3)
wire(top, 2, -47.7, 58.15, -28.8, 58.15, 0.4)
wire(top, 2, -37.7, 34.15, -28.8, 34.15, 0.4)
for x, ends in ((-27.4, (34.15, 46.15)), (-28.4, (58.15,))):
    wire(top, 3, x, -ends[-1], x, ends[-1])
    for y in ends:
        vias(top, x, y, 2, 3)
        vias(top, x, -y, 2, 3)

# Wire the master resistors and supply
master_pm_res = resistor(top, SIZES["master_res"], -46.0, 40.0)
master_bm_res = resistor(top, SIZES["bleed_master_res"], -36.0, 40.0)
for x, res in ((-45.5, master_pm_res), (-35.5, master_bm_res)):
    wire(top, 3, x, 31.5, x, res[0][1])
    vias(top, x, 31.5, 2, 3)
    vias(top, x, res[0][1], 1, 3)
    rect(top, METAL[1], res[1][0] - 0.4, res[1][1], res[1][0] + 0.4, 84.5)
wire(top, 3, -42.0, 28.0, -42.0, 85.0)
vias(top, -42.0, 28.0, 2, 3)
vias(top, -42.0, 36.5, 1, 3)
vias(top, -42.0, 85.0, 1, 3)
rect(top, METAL[1], -57.0, 84.0, -26.5, 86.0)
rect(top, METAL[1], 26.5, 84.0, 63.0, 86.0)
rect(top, METAL[1], 26.5, -86.0, 63.0, -84.0)
wire(top, 3, 62.0, -85.0, 62.0, 85.0, 1.0)
for y in (85.0, -85.0):
    vias(top, 62.0, y, 1, 3, 2, 2)

# Place the gate-line decoupling
for name, x, y, line in (("cbm", 44.0, -40.0, -34.15), ("cpm", 34.0, -88.0, -58.15)):
    size = SIZES[name]
    place(top, pcell("cmim", w=size["w"], l=size["l"]), x, y)
    # Overlap the strap 2 um into the plate, since the PCell insets its TopMetal1 from the MIM edge
    rect(top, TM1, 30.0, line - 0.85, x + 2.0, line + 0.85)
    place(top, pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2), 30.8, line)
    wire(top, 2, 28.8, line, 31.2, line, 0.4)
    vias(top, 62.0, y + size["l"] / 2, 3, 5, 2, 2)

# Label the ports
for text, level, x, y in (("vdd", 1, 0.0, 85.0), ("vss", 2, -26.5, 0.0), ("ib", 2, -55.2, 12.0), ("en", 2, -38.0, 30.15),
                          ("in_a", 1, 26.7, 5.9), ("fb_a", 3, fb_x, 40.0), ("pre_a", 4, 40.0, 55.5)):
    label(top, text, level, x, y)
    if text.endswith("_a"):
        label(top, text[:-1] + "b", level, -x, -y)

# Write the GDS
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
box = top.dbbox()
print(f"wrote {OUT}: {box.width():.1f} x {box.height():.1f} um")
