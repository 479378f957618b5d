#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  Layout picture of a GDS cell
# ----------------------------------------------------------------------------
# usage: $PYTHON_EXE tools/plot_layout.py GDS CELL PNG [WIDTH_PX]
# KLayout's own view with the kit's layer colours (sky130A.lyp); all levels.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: plot_layout.py GDS CELL PNG [WIDTH_PX]")
    gds, cell, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 1200
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout.py: no {gds}")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout.py: no layer properties {lyp}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"plot_layout.py: no cell {cell} in {gds}")
    view.active_cellview().cell = top
    view.load_layer_props(lyp)
    view.max_hier()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)
    print(f"{png}: {cell} {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
