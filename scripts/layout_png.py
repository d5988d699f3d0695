"""Picture of a GDS for the docs, in KLayout: klayout -zz -rd gds=IN -rd png=OUT -r scripts/layout_png.py"""

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 1000
view.save_image(png, int(height * box.width() / box.height()), height)  # noqa: F821
