"""Draws the built core's GDS into a small PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1400  # pixels; the height follows the core's shape


def main(gds, png):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    if not Path(gds).is_file():
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(Path(pdk) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
