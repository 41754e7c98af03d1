import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/plate_amp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/plate_amp_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# labels and implants only clutter a picture of the whole cell
hidden = {(65, 5), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5), (93, 44), (94, 20),
          (95, 20), (125, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
    node.next()

view.save_image(png, 1400, 700)
