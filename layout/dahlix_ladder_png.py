# ##############################################################################
# dahlix_ladder_png.py  renders the ladder layout for the datasheet
# ##############################################################################
# klayout -zz -r layout/dahlix_ladder_png.py -rd gds=GDS -rd png=PNG
import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
if os.path.exists(LAYERS):
    view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
