#------------------------------------------------------------------------------
# layout_png.py  small PNG of a drawn block, for the datasheet
#------------------------------------------------------------------------------
# klayout -zz -r tools/layout_png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png
import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                                   "libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 480)  # noqa: F821
