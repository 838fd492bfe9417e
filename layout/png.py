# ----------------------------------------------------------------------
# png.py   Picture of a layout for the documents
# ----------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
