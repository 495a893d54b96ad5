# ----------------------------------------------------------------------------
# render.py  PNG picture of the core layout
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Implants, markers and the boundary hide the devices at this scale. The
# standard cells add their own boundary and area marker.
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (235, 4), (64, 20),
          (236, 0), (81, 4)}


def render(gds, png, width=1600, height=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    size = [int(value) for value in sys.argv[3:5]]
    render(sys.argv[1], sys.argv[2], *size)
