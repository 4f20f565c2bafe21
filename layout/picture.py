# -----------------------------------------------------------------------------
# picture.py    PNG of a drawn cell in KLayout's batch mode
# -----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp

import pya

WIDTH = 1200

view = pya.LayoutView()
view.load_layout(gds, 0)
box = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width() * 1.1) + 20
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, height)
