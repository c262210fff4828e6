# Layout picture for the documents, run by klayout -zz with gds and png set by -rd
import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 3000

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
view.max_hier()
layout = view.cellview(index).layout()
box = layout.top_cell().dbbox().enlarged(2, 2)
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
