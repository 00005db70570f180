# ============================================================================
# layout/plot.py   small PNG of a drawn cell
# ============================================================================
# klayout -zz -r layout/plot.py -rd gds=CELL.gds -rd png=CELL.png
import os

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
view.save_image(png, WIDTH, max(200, round(WIDTH * box.height() / box.width())))
