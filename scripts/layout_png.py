# ----------------------------------------------------------------------------
# layout_png.py  picture of a drawn layout for the documents
# ----------------------------------------------------------------------------
"""Renders a GDS in the kit's layer colours: layout_png.py GDS LYP PNG."""
import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 640


def main(gds, lyp, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"{png}: {os.path.getsize(png)} bytes, generated from {gds} by scripts/layout_png.py")


if __name__ == "__main__":
    main(*sys.argv[1:4])
