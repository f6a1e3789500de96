"""The drawn core as a PNG: build/gds/beryl_ota.gds and beryl_bias.gds side by side, 10 um apart,
to doc/beryl_core.png (or the path given, at the scale given in pixels per um).

Run with a Python that has the klayout module, after `make layout`; layout/plot_sw.py plots the
switch with the same routine.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour; drawn in this order with light fills so that the lower layers show through
SHOWN = [
    ((31, 0), "#c8e6c9"), ((1, 0), "#2e7d32"), ((5, 0), "#d32f2f"), ((128, 0), "#ff8f00"),
    ((8, 0), "#1565c0"), ((10, 0), "#8e24aa"), ((30, 0), "#00838f"), ((50, 0), "#6d4c41"),
    ((67, 0), "#9e9d24"), ((36, 0), "#546e7a"), ((126, 0), "#f9a825"),
]
# the pin labels' layers (datatype 25)
LABELS = (8, 10, 30, 67)


def plot(names, out, scale, shown=SHOWN):
    """build/gds/{name}.gds to the PNG out: one cell as drawn, or several left to right, 10 um apart."""
    layout = db.Layout()
    if len(names) == 1:
        layout.read(f"build/gds/{names[0]}.gds")
        top = layout.top_cell()
    else:
        top = layout.create_cell("plot")
        x = 0.0
        for name in names:
            part = db.Layout()
            part.read(f"build/gds/{name}.gds")
            cell = layout.create_cell(name)
            cell.copy_tree(part.top_cell())
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
            x += box.width() + 10.0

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
    for number in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/25@1"
        node.frame_color = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image_with_options(out, int(box.width() * scale), int(box.height() * scale), 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    plot(["beryl_ota", "beryl_bias"], sys.argv[1] if len(sys.argv) > 1 else "doc/beryl_core.png",
         float(sys.argv[2]) if len(sys.argv) > 2 else 5.0)
