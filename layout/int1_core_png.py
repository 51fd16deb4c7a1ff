import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds") or "build/layout/int1_core.gds"
png = globals().get("png") or "doc/int1_core.png"
tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 1000, 1250)
