#!/usr/bin/env python3
"""Picture of a drawn GDS in the kit's layer colours: picture.py GDS PNG [WIDTH]."""
# make layout-picture writes doc/cbank_layout.png with this script from build/layout/cbank.gds.

import os
import sys

import klayout.lay as lay

KLAYOUT_TECH = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                                              "klayout")
LAYER_PROPERTIES = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
