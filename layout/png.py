# Draws doc/img/CELL_layout.png from build/layout/ladder_CELL.gds: klayout -zz -rd cell=CELL -r layout/png.py
import os

import pya

CELL = cell  # noqa: F821, set by klayout's -rd
GDS = f"build/layout/ladder_{CELL}.gds"
PNG = f"doc/img/{CELL}_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
LONG_SIDE = 1000

# wells, diffusion, poly and its resistor marker, tap, the metals and their cuts, MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (94, 20)}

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

box = view.cellview(0).layout().top_cell().dbbox()
scale = LONG_SIDE / max(box.width(), box.height())
width = max(200, round(box.width() * scale))
height = max(200, round(box.height() * scale))
view.save_image(PNG, width, height)
print(f"wrote {PNG}")
