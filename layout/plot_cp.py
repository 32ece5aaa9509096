"""docs/layout_cp.png: a picture of the drawn pump, rendered by KLayout from build/layout/dilaro_cp.gds.

Run by `make layout-cp-png` (after `make layout-cp`) with $PYTHON_EXE, whose Python has the klayout
module. Usage: plot_cp.py GDS PNG [WIDTH HEIGHT]. The PNG is generated: this script is its generator.
"""
import sys

import klayout.lay as lay


def main(gds, png, width=1200, height=600):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: plot_cp.py GDS PNG [WIDTH HEIGHT]")
    main(*sys.argv[1:])
