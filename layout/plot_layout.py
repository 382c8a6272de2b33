# Layout picture of olotail_dualpre
#
# Writes doc/olotail_dualpre_layout.png from build/gds/olotail_dualpre.gds (run `make layout` first):
#     klayout -zz -r layout/plot_layout.py

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import finger_order  # noqa: E402

GDS = Path("build/gds/olotail_dualpre.gds")
PNG = Path("doc/olotail_dualpre_layout.png")

# Layers shown, bottom up: (layer, datatype, colour)
LAYERS = [
    (31, 0, 0x9fd0ff), (1, 0, 0x30b030), (14, 0, 0xd0a060), (5, 0, 0xd03030), (128, 0, 0x803080),
    (8, 0, 0x3050ff), (10, 0, 0xa0a0a0), (30, 0, 0x20a0a0), (50, 0, 0xc0c020),
    (67, 0, 0xe07020), (36, 0, 0x704020), (126, 0, 0x606060),
]

# Input gates of each side, drawn on top on layers of their own
GATES = {"A": (1001, 0, 0xff00ff), "B": (1002, 0, 0x00d0ff)}
LEGEND = (1003, 0, 0x000000)

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run make layout first")

# Find each input finger's gate net in the drawing
try:
    l2n, poly, _, channels, db = finger_order.extract(GDS)
except finger_order.MeasurementError as error:
    sys.exit(f"plot_layout: {error}")
gates = {side: [] for side in GATES}
for box in channels:
    centre = box.center()
    net = finger_order.net_name(l2n, poly, (centre.x, centre.y), db)
    for side, name in finger_order.SIDES.items():
        if net == name:
            gates[side].append(box)
if not all(gates.values()):
    sys.exit("plot_layout: no input gates found for " + " and ".join(side for side, boxes in gates.items() if not boxes))

# Read an editable copy for the picture
layout = pya.Layout(True)
layout.read(str(GDS))
top = layout.cell(finger_order.CELL)

# Drop the drawing's own texts, so only the legend is written
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for text in list(shapes.each(pya.Shapes.STexts)):
            shapes.erase(text)

# Mark the gates, and a legend below the block
bounds = top.dbbox()
for row, (side, (layer, datatype, _)) in enumerate(GATES.items()):
    shapes = top.shapes(layout.layer(layer, datatype))
    for box in gates[side]:
        shapes.insert(pya.DBox(box.left, box.bottom, box.right, box.top))
    y = bounds.bottom - 6.0 - 7.0 * row
    shapes.insert(pya.DBox(bounds.left, y, bounds.left + 5.0, y + 5.0))
    text = top.shapes(layout.layer(*LEGEND[:2]))
    text.insert(pya.DText(f"{side} gates ({finger_order.SIDES[side]})", pya.DTrans(bounds.left + 7.0, y + 2.5)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
for layer, datatype, colour in LAYERS + list(GATES.values()) + [LEGEND]:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if layer in (67, 126, 36) else 0 if (layer, datatype, colour) in GATES.values() else 1
    properties.transparent = layer in (67, 126, 36, 31)
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "5")
view.set_config("text-font", "0")
view.zoom_fit()

# Save the picture at a modest size
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 800, 1000)
print(f"wrote {PNG}: {len(gates['A'])} A and {len(gates['B'])} B gates marked ({PNG.stat().st_size // 1024} kB)")
