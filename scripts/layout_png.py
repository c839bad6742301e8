# Layout pictures for the README and the datasheet
#
# Run: $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH HEIGHT], with the kit's layer properties under $PDK_ROOT

import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 5):
    sys.exit("usage: layout_png.py GDS PNG [WIDTH HEIGHT]")
gds, png = sys.argv[1:3]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) == 5 else (800, 560)
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no {gds}")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"layout_png: no layer properties at {properties}")

# Whole layout, every level, kit colours
view = lay.LayoutView()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"layout_png: wrote {png}")
