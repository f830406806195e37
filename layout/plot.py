# ==============================================================================
# plot.py  Doubler core layout drawn to a PNG
# ==============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/doubler.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/doubler_layout.png"

#  layer        GDS      colour     pattern
SHOWN = [
    ("nwell",  (64, 20), 0x80b0ff, 1),
    ("diff",   (65, 20), 0x00c000, 0),
    ("tap",    (65, 44), 0x008000, 0),
    ("poly",   (66, 20), 0xff0000, 0),
    ("met1",   (68, 20), 0x4040ff, 5),
    ("met2",   (69, 20), 0xc060c0, 9),
    ("met3",   (70, 20), 0x40c0c0, 9),
    ("met4",   (71, 20), 0xc0a000, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()

# Only the layers above are shown, over a white background.
while not view.begin_layers().at_end():
    view.delete_layer(view.begin_layers())
for name, (layer, datatype), colour, pattern in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 640, 1100)
