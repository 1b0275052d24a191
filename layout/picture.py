import os
import sys

import klayout.lay as lay

WIDTH_PX = 800
# drawing layers only; the rest hides the metals under implant and well shapes
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (31, 0)}

source, target = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layer_properties)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height_px = int(WIDTH_PX * box.height() / box.width())
view.resize(WIDTH_PX, height_px)
view.zoom_box(box)
view.save_image(target, WIDTH_PX, height_px)
