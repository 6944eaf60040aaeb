#!/usr/bin/env python3
# ============================================================================
# layout_png.py           picture of a built cell with the kit's colours
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [x0,y0,x1,y1]")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no file {gds}")
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    if len(argv) == 4:
        x0, y0, x1, y1 = map(float, argv[3].split(","))
        view.zoom_box(db.DBox(x0, y0, x1, y1))
    else:
        view.zoom_fit()
    view.save_image(png, 1400, 1000)


if __name__ == "__main__":
    main(sys.argv)
