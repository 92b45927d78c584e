# Layout picture

import os
import sys

import pya


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        sys.exit("plot_layout: give -rd gds=... and -rd png=..., and optionally -rd size=WxH and -rd layers=L/D,...")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing")
    width, height = (int(part) for part in globals().get("size", "1200x700").split("x"))
    shown = globals().get("layers")
    if shown:
        shown = {tuple(int(number) for number in item.split("/")) for item in shown.split(",")}
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # draw the kit's layers in its colours, or only those asked for, fitted to the cell
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    if shown:
        for layer in view.each_layer():
            layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false" if shown else "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}")


main()
