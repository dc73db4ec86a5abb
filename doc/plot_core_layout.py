# Draws doc/core_layout.png from build/gds/core.gds. Run as: klayout -zz -r doc/plot_core_layout.py
# -rd gds=build/gds/core.gds -rd png=doc/core_layout.png (both optional).

import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = globals().get("gds") or os.path.join(root, "build", "gds", "core.gds")
png = globals().get("png") or os.path.join(root, "doc", "core_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}: run make layout first")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Implant, marker and well layers are hidden so that the devices and wires read clearly
hidden = {(14, 0), (7, 0), (44, 0), (111, 0), (28, 0), (52, 0), (51, 0), (26, 0), (63, 0), (40, 0), (1, 20), (7, 21)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) not in hidden
    layer.next()

view.save_image(png, 900, 1200)
print(f"wrote {png}")
