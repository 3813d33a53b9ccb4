"""Small PNG of a drawn cell with the kit's layer colours: render.py GDS PNG [WIDTH]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200  # pixels, unless given

# Implants and cut layers hide the devices at this scale, so only wells, diffusion, poly,
# li, the four metals and the MIM layer are shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(gds, png, width=WIDTH):
    layout = db.Layout()
    layout.read(gds)
    bbox = layout.top_cell().dbbox()
    height = max(int(width * bbox.height() / bbox.width() * 1.08), 200)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: render.py GDS PNG [WIDTH]")
    render(sys.argv[1], sys.argv[2], *(int(word) for word in sys.argv[3:]))
