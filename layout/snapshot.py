# PNG of a GDS for the datasheet: klayout -zz -r layout/snapshot.py -rd gds=IN -rd png=OUT
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 700, 1200, 0, 0, 0, pya.DBox(), False)
