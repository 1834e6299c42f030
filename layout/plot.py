#!/usr/bin/env python3
import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default=str(ROOT / "build/gds/opamp.gds"))
parser.add_argument("--out", default=str(ROOT / "doc/opamp_layout.png"))
parser.add_argument("--size", type=int, default=900)
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                    help="part of the cell to show, in um")
arguments = parser.parse_args()

view = lay.LayoutView()
view.load_layout(arguments.gds)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Fill, markers and device recognition layers only clutter the picture.
hidden = {"TEXT", "HeatTrans", "Substrate", "ThickGateOx", "Vmim"}
for layer in view.each_layer():
    if any(layer.source_name.startswith(name) or layer.name.startswith(name) for name in hidden):
        layer.visible = False

# The picture takes the cell's shape, its longer side at the given size.
box = db.DBox(*arguments.window) if arguments.window else view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
scale = arguments.size / max(box.width(), box.height())
view.zoom_box(box)
view.save_image(arguments.out, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
