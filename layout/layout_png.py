"""Renders a block: klayout -zz -r layout/layout_png.py -rd gds=build/gds/vcfr_array.gds -rd png=layout/vcfr_array.png"""

import os
import sys

import pya

GDS = globals().get("gds", "build/gds/vcfr_array.gds")
PNG = globals().get("png", "layout/vcfr_array.png")
WIDTH, HEIGHT = 960, 540
SHOWN = {(1, 0), (5, 0), (14, 0), (8, 0), (10, 0), (30, 0)}   # Activ, GatPoly, pSD, Metal1 to Metal3

if not os.path.isfile(GDS):
    print(f"no layout at {GDS}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, False)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)

# Only the layers that show the plan, and every level of the hierarchy
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
