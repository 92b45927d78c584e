# hasp_ctrl layout picture

import os
import sys

import pya

WIDTH = 600
HEIGHT = 600

# local interconnect and the five metals, drawing purpose only
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        sys.exit("plot_layout: give -rd gds=... and -rd png=...")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing, run make flow first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # draw the routing layers in the kit's colours, fitted to the block
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png}")


main()
