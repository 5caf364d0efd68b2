"""Draws a PNG of a built GDS with the kit's layer colours: klayout -zz -r doc/draw_layout.py -rd gds=... -rd png=..."""
import os

import pya

gds = globals().get("gds", "build/layout/bank_g.gds")
png = globals().get("png", "doc/bank_g_layout.png")
WIDTH = 600                     # pixels

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
