"""The drawn switch as a PNG: build/gds/beryl_sw.gds to doc/beryl_sw.png (or the path given).

Run with a Python that has the klayout module, after `make layout`.
"""
import sys

import klayout.db as db
import klayout.lay as lay

out = sys.argv[1] if len(sys.argv) > 1 else "doc/beryl_sw.png"
scale = float(sys.argv[2]) if len(sys.argv) > 2 else 8.0

# layer, colour; drawn in this order with light fills so that the lower layers show through
shown = [
    ((31, 0), "#c8e6c9"), ((1, 0), "#2e7d32"), ((5, 0), "#d32f2f"), ((128, 0), "#ff8f00"),
    ((8, 0), "#1565c0"), ((10, 0), "#8e24aa"), ((30, 0), "#00838f"), ((67, 0), "#9e9d24"),
    ((36, 0), "#546e7a"), ((126, 0), "#f9a825"),
]

layout = db.Layout()
layout.read("build/gds/beryl_sw.gds")
top = layout.top_cell()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.show_layout(layout, False)
view.clear_layers()
for (number, datatype), colour in shown:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
for number in (10, 30):
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/25@1"
    node.frame_color = 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
box = top.dbbox()
view.save_image_with_options(out, int(box.width() * scale), int(box.height() * scale), 0, 0, 0, db.DBox(), False)
