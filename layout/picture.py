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
HEIGHT = 700

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, WIDTH, HEIGHT, 1, 1, 0, view.box(), False)
