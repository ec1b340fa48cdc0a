# ==============================================================================
# render.py : picture of a layout, for klayout -zz
# ==============================================================================
#
# klayout -zz -r layout/render.py -rd gds=CELL.gds -rd out=CELL.png

import os
import sys

import pya

gds_path = globals().get("gds")
out_path = globals().get("out")
if not gds_path or not out_path:
    sys.exit("render.py: give -rd gds=CELL.gds -rd out=CELL.png")
if not os.path.isfile(gds_path):
    sys.exit(f"render.py: no such layout {gds_path}")
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"render.py: kit file missing: {properties}")

view = pya.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(out_path, 1600, 1200)
print(f"render.py: wrote {out_path}")
