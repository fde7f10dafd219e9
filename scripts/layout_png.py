"""Draws doc/core_layout.png from the core's GDS with KLayout's layer colours.

This script made doc/core_layout.png: $PYTHON_EXE scripts/layout_png.py build/layout/core.gds doc/core_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=600):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
