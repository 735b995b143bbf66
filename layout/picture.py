# Picture of a layout for the documents.
# klayout -b -r layout/picture.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png
import os
import sys

import klayout.lay as lay

try:
    source, target = gds, png  # noqa: F821 (set by klayout -rd)
except NameError:
    source, target = sys.argv[1], sys.argv[2]

WIDTH = 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
# the picture takes the layout's shape, with a narrow margin
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(100, min(2 * WIDTH, round(WIDTH * box.height() / box.width())))
view.save_image_with_options(target, WIDTH, height, 1, 1, 0, box, False)
