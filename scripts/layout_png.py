#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py    PNG picture of one cell of a GDS file
# ----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG file with KLayout.")
parser.add_argument("gds")
parser.add_argument("cell")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=640, help="image width (pixels)")
args = parser.parse_args()

# layers drawn, bottom first: GDS layer, datatype, colour, dither pattern
shown = [
    (65, 20, 0x4caf50, 2),   # diff
    (65, 44, 0x2e7d32, 2),   # tap
    (66, 20, 0xe53935, 5),   # poly
    (67, 20, 0x8e24aa, 9),   # li1
    (68, 20, 0x1e88e5, 5),   # met1
    (68, 44, 0x0d47a1, 0),   # via
    (69, 20, 0xfb8c00, 9),   # met2
    (69, 44, 0xe65100, 0),   # via2
    (70, 20, 0x00897b, 5),   # met3
    (70, 44, 0x004d40, 0),   # via3
    (71, 20, 0x6d4c41, 1),   # met4
    (71, 44, 0x3e2723, 0),   # via4
    (72, 20, 0x546e7a, 1),   # met5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(args.gds, False)
layout = view.cellview(index).layout()
top = layout.cell(args.cell)
if top is None:
    sys.exit(f"{args.gds} has no cell {args.cell}")
view.select_cell(top.cell_index(), index)

view.clear_layers()
for layer, datatype, colour, pattern in shown:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    view.insert_layer(view.end_layers(), node)

view.max_hier()
view.zoom_fit()
box = top.dbbox()
height = max(1, round(args.width * box.height() / box.width()))
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
print(f"wrote {args.png} ({args.width} x {height})")
