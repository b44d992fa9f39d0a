# Writes doc/plots/ff_retime_layout.png: klayout -zz -r scripts/plot_layout.py [-rd gds=PATH] [-rd png=PATH]
import os
import sys

import pya

gds_path = globals().get("gds") or "build/layout/ff_retime.gds"
png_path = globals().get("png") or "doc/plots/ff_retime_layout.png"


def refuse(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


if not os.path.isfile(gds_path):
    refuse(f"no GDS at {gds_path}; make ff-gds writes it")
if os.path.getsize(gds_path) == 0:
    refuse(f"{gds_path} is empty")
if not os.path.isdir(os.path.dirname(os.path.abspath(png_path))):
    refuse(f"no folder for {png_path}")

# Layer, colour, stipple (0 solid, 1 hollow, 2+ hatches), label
STYLE = [
    ((1, 0), 0x5fbf5f, 5, "Activ"),
    ((5, 0), 0xd04040, 0, "GatPoly"),
    ((128, 0), 0x9a6a2a, 0, "rppd"),
    ((8, 0), 0x3070ff, 9, "Metal1"),
    ((10, 0), 0xe0a000, 10, "Metal2"),
    ((30, 0), 0xd040d0, 11, "Metal3"),
    ((50, 0), 0x20b0b0, 1, "Metal4"),
    ((67, 0), 0x808000, 1, "Metal5"),
    ((36, 0), 0x8060c0, 12, "MIM"),
    ((126, 0), 0x606060, 13, "TopMetal1"),
    ((134, 0), 0xc06000, 1, "TopMetal2"),
    ((19, 0), 0x202020, 0, "Via1"),
    ((29, 0), 0x202020, 0, "Via2"),
    ((10, 2), 0x000000, 1, "Metal2 pin"),
    ((30, 2), 0x000000, 1, "Metal3 pin"),
    ((50, 2), 0x000000, 1, "Metal4 pin"),
]

# KLayout prints a script's uncaught error with its line, so each failure is caught here
view = pya.LayoutView()
try:
    view.load_layout(gds_path, False)
except RuntimeError as error:
    refuse(f"cannot read {gds_path}: {str(error).splitlines()[0]}")
top = view.active_cellview().cell
if top is None:
    refuse(f"{gds_path} holds no cell")
view.clear_layers()
for (layer, datatype), colour, stipple, name in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.7")
view.set_config("text-font", "0")
view.set_config("cell-box-visible", "false")
view.max_hier()
view.zoom_box(top.dbbox().enlarged(3.0, 1.5))

# Lines and text stay readable at this size, and the PNG stays small
try:
    view.save_image(png_path, 1600, 760)
except RuntimeError as error:
    refuse(f"cannot write {png_path}: {str(error).splitlines()[0]}")
print("wrote", png_path)
