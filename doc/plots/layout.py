"""Picture of a drawn cell: klayout -zz -r doc/plots/layout.py -rd gds=GDS -rd out=PNG"""

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 900

# HIDDEN LAYERS
# implants, markers and the MIM contact flood the picture; the drawn shapes stay
HIDDEN = {(65, 44), (93, 44), (94, 20), (81, 4), (95, 20), (81, 23), (235, 4), (64, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}


def main():
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(out, WIDTH, height)


main()
