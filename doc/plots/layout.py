# Plot of a drawn cell in the kit's layer colours, written by make layout-plot.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout.py: no {gds}; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = db.Layout()
box.read(gds)
bbox = box.top_cell().dbbox()
width = 900
height = max(240, min(900, round(width * bbox.height() / bbox.width())))
view.save_image(png, width, height)
