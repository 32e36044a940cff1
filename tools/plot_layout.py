"""Picture of a drawn cell from its GDS, in the kit's KLayout colours.

Usage: plot_layout.py LAYOUT.gds OUT.png
Needs the klayout module ($PYTHON_EXE).
"""
import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 1000


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"no picture written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
