# hasp_ring layout picture
# Run by `make layout-plot` with KLayout in batch: klayout -zz -r layout/hasp_ring/plot_layout.py
# -rd gds=build/layout/hasp_ring.gds -rd png=doc/plots/ring_layout.png

import os
import sys

import pya

WIDTH = 1200
HEIGHT = 700


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        sys.exit("plot_layout: give -rd gds=... and -rd png=...")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} is missing")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # draw every layer from the kit's layer properties, fitted to the cell
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png}")


main()
