import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Implants, wells and cut layers hide the devices at this scale, so only diffusion, poly,
# li and the three metals are shown.
shown = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (64, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.save_image(png, 1600, 560)
