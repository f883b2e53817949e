#!/usr/bin/env python3
"""Picture of a layout for the README, drawn by KLayout with the kit's colours.

Usage: render.py GDS TOPCELL PNG
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    if len(argv) != 4:
        print("usage: render.py GDS TOPCELL PNG", file=sys.stderr)
        return 2
    gds, top, png = argv[1:]
    if not os.path.isfile(gds):
        print(f"render: {gds}: no such file", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(index).layout()
    cell = layout.cell(top)
    if cell is None:
        print(f"render: {gds} has no cell {top}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    box = cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"render: {png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
