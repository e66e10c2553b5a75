#!/usr/bin/env python3
"""Write a PNG of a GDS's top cell with the kit's layer colours (klayout.lay, no display).
Usage: $PYTHON_EXE layout/layout_png.py GDS PNG [width_px]"""
import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    if not os.path.isfile(gds):
        sys.exit("no layout: %s (run make gds)" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print("wrote %s (%d x %d px)" % (png, width, height))


if __name__ == "__main__":
    main()
