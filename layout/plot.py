import os
import sys

import klayout.lay as lay

# Layers shown, from the bottom up; the rest only crowd a picture of this size.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def plot(gds, png, width=1000, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
