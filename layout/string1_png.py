# Draws doc/img/string1_layout.png from build/layout/ladder_string1.gds: klayout -zz -r layout/string1_png.py
import os

import pya

GDS = "build/layout/ladder_string1.gds"
PNG = "doc/img/string1_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# poly, its resistor marker, tap, the three metals and their cuts
SHOWN = {(66, 20), (66, 13), (65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (94, 20)}

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 400, 1800)
print(f"wrote {PNG}")
