import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"plot.py: no layout at {gds}")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# width from the cell's aspect ratio, so that tall and wide blocks keep the same scale
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, round(height * box.width() / box.height()))
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
