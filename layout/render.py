# =============================================================================
# render.py   PNG view of a GDS with the kit's layer colours
# =============================================================================
# Run as: klayout -zz -n sg13g2 -r layout/render.py -rd gds=FILE -rd png=FILE
# [-rd width=PIXELS]

import os
import pya

gds = globals().get("gds", "build/gds/ka_driver_core.gds")
png = globals().get("png", "doc/ka_driver_core.png")
width = int(globals().get("width", 1200))
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(1, int(round(width * box.height() / box.width())))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
