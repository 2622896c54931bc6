# dac layout picture

# Run from the project root after layout/dac.tcl:
#   klayout -zz -r layout/render.py
# It writes doc/dac_layout.png, which is generated and committed with this script.

import os
import sys

import pya

root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
gds = os.path.join(root, "build", "layout", "dac.gds")
png = os.path.join(root, "doc", "dac_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(gds):
    sys.exit(f"render: {gds} is missing, run layout/dac.tcl first")
if not os.path.isfile(layers):
    sys.exit(f"render: the kit's layer properties {layers} are missing")

# load the layout with the kit's colours
print(f"render: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# write a small picture
view.save_image(png, 900, 760)
print(f"render: wrote {png}, {os.path.getsize(png)} bytes")
