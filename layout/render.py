"""Small PNG of a drawn cell with the kit's layer colours: render.py GDS PNG."""
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, width=800, height=600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
