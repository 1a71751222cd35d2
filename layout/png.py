# Lowtide layout pictures
# Run as: klayout -zz -r layout/png.py -rd gds=build/layout/lt_core.gds -rd png=doc/lt_core.png

import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIDE = 800

# Load the block with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# Size the picture to the block's aspect, longer side first
box = view.active_cellview().cell.dbbox()
scale = SIDE / max(box.width(), box.height())
width, height = int(box.width() * scale), int(box.height() * scale)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, width, height)
print(f"png: {gds} to {png}, {width} x {height}, block {box.width():.1f} x {box.height():.1f} um")
