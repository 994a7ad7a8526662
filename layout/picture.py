# Magic's own plot has no layer colours without a display, so KLayout draws the picture.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# the whole cell at a width of 400 pixels, or else the left row end and the
# first four columns of rows 0 and 1
if len(sys.argv) > 3 and sys.argv[3] == "whole":
    view.set_config("text-visible", "false")
    window = view.cellview(0).cell.dbbox()
    height = int(round(400 * window.height() / window.width()))
    view.save_image_with_options(png, 400, height, 0, 0, 0, window, False)
else:
    window = db.DBox(-16.2, -0.3, 9.1, 11.7)
    view.save_image_with_options(png, 800, 378, 0, 0, 0, window, False)
