# Layout picture of olotail_dualpre
#
# Writes doc/olotail_dualpre_layout.png from build/gds/olotail_dualpre.gds (run `make layout` first):
#     klayout -zz -r layout/plot_layout.py

import sys
from pathlib import Path

import pya

GDS = Path("build/gds/olotail_dualpre.gds")
PNG = Path("doc/olotail_dualpre_layout.png")

# Layers shown, bottom up: (layer, datatype, colour)
LAYERS = [
    (31, 0, 0x9fd0ff), (1, 0, 0x30b030), (14, 0, 0xd0a060), (5, 0, 0xd03030), (128, 0, 0x803080),
    (8, 0, 0x3050ff), (10, 0, 0xa0a0a0), (30, 0, 0x20a0a0), (50, 0, 0xc0c020),
    (67, 0, 0xe07020), (36, 0, 0x704020), (126, 0, 0x606060),
]

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(str(GDS), False)
view.max_hier()
for layer, datatype, colour in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if layer in (67, 126, 36) else 1
    properties.transparent = layer in (67, 126, 36, 31)
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save the picture at a modest size
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 800, 1000)
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
