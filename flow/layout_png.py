# Layout picture of the routed register
#
# Run: $PYTHON_EXE flow/layout_png.py GDS PNG, with the kit's layer properties under $PDK_ROOT

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no {gds}")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"layout_png: no layer properties at {properties}")

# Whole block, every level, kit colours
view = lay.LayoutView()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 480, 480)
print(f"layout_png: wrote {png}")
