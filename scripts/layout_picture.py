#!/usr/bin/env python3
"""Picture of a cell's GDS in the kit's layer colours: layout_picture.py CELL.gds OUT.png"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600


def main(gds, png):
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not Path(gds).is_file():
        sys.exit(f"layout_picture.py: no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py CELL.gds OUT.png")
    main(*sys.argv[1:])
