#!/usr/bin/env python3
"""Small PNG pictures of the drawn cells, for the datasheet, made from the GDS that `make` built.

    python3 layout/png.py build/layout/NAME.gds layout/NAME.png

Uses KLayout's Python module (klayout.lay) with the kit's layer colours; the picture is the whole
cell, all levels of its hierarchy, 900 pixels wide. Run by `make layout-png`; the PNGs it writes are
committed beside this script (generated files: rerun after a layout changes).
"""
import os
import sys

import klayout.lay as lay


def main(gds, png):
    if not os.path.exists(gds):
        sys.exit(f"error: {gds} is missing (run make layouts first)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(lyp):
        sys.exit(f"error: the kit's layer properties {lyp} are missing")
    view.load_layer_props(lyp)
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 900
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height}) from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
