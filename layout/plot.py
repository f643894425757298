# ----------------------------------------------------------------------------
# plot.py : KLayout batch plot of a layout GDS
# ----------------------------------------------------------------------------
#
# klayout -b -r layout/plot.py -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png

import os

import pya

gds = globals().get("gds", "build/layout/ota.gds")
png = globals().get("png", "doc/ota_layout.png")
size = int(globals().get("size", "900"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.box()
width = size if box.width() >= box.height() else max(200, int(size * box.width() / box.height()))
height = size if box.height() > box.width() else max(200, int(size * box.height() / box.width()))
view.save_image(png, width, height)
