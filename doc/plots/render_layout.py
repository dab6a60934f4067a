#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render_layout.py   One drawn leaf to a PNG through KLayout
# ------------------------------------------------------------------------------
# Runs under $PYTHON_EXE, whose interpreter has the klayout module. It prints
# one line of JSON with the cell's box in um, and with --out it also draws the
# given box into a PNG of exactly the given size, for make_plots.py to frame.
import argparse
import json
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render one cell of a GDS file with KLayout")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--out", help="PNG to write")
    parser.add_argument("--width", type=int, help="picture width in pixels")
    parser.add_argument("--height", type=int, help="picture height in pixels")
    parser.add_argument("--box", help="left,bottom,right,top in um")
    parser.add_argument("--lyp", help="layer properties file")
    arguments = parser.parse_args(argv)
    if arguments.out and not (arguments.width and arguments.height and arguments.box):
        parser.error("--out needs --width, --height and --box")

    if not os.path.isfile(arguments.gds):
        print(f"render_layout: {arguments.gds}: no such file", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.cell)
    if cell is None:
        print(f"render_layout: {arguments.gds} has no cell {arguments.cell}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"render_layout: {arguments.cell} is empty", file=sys.stderr)
        return 1

    if arguments.out:
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(arguments.gds, True)
        if arguments.lyp:
            view.load_layer_props(arguments.lyp)
        view.select_cell(cell.cell_index(), 0)
        view.max_hier()
        left, bottom, right, top = (float(value) for value in arguments.box.split(","))
        target = db.DBox(left, bottom, right, top)
        view.save_image_with_options(arguments.out, arguments.width, arguments.height, 0, 1, 0, target, False)
        if not os.path.isfile(arguments.out):
            print(f"render_layout: KLayout wrote no {arguments.out}", file=sys.stderr)
            return 1

    print(json.dumps({"cell": arguments.cell, "cell_um": [box.left, box.bottom, box.right, box.top]}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
