"""Render a GDS cell to PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--cell", default="kempas_core")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="area to show, in um")
parser.add_argument("--hide", default="", help="GDS layers to leave out, such as 125,129")
parser.add_argument("--outline", default="", help="GDS layers drawn as outlines only, such as 36,67,126")
args = parser.parse_args()

view = lay.LayoutView()
index = view.load_layout(args.gds, True)
view.active_cellview_index = index
view.select_cell(view.cellview(index).layout().cell(args.cell).cell_index(), index)
layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view.load_layer_props(str(layers))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

hidden = {int(number) for number in args.hide.split(",") if number}
hollow = {int(number) for number in args.outline.split(",") if number}
for node in view.each_layer():
    if node.source_layer in hidden:
        node.visible = False
    if node.source_layer in hollow:
        node.dither_pattern = 1

cell = view.cellview(index).layout().cell(args.cell)
area = db.DBox(*args.window) if args.window else cell.dbbox().enlarged(1, 1)
view.zoom_box(area)
height = max(1, round(args.width * area.height() / area.width()))
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, area, False)
