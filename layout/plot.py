import os
import sys

import pya

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (14, 0)}
width = 2400

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# devices and routing only
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

extent = view.active_cellview().cell.dbbox().enlarged(1, 1)
view.zoom_box(extent)
view.save_image(target, width, int(width * extent.height() / extent.width()))
print(f"wrote {target}")
