#!/usr/bin/env python3
"""Renders drawn cells to a small PNG with the kit's layer colours.

One cell gives doc/<cell>_layout.png; several cells, with --name, are placed side by side from left to right,
bottoms aligned and 20 um apart, in doc/<name>_layout.png. Each cell comes from build/extracted/<cell>.gds,
which `signoff extract` writes.
"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GAP_UM = 20.0


def combined(cells, name):
    """A layout whose top cell name holds each cell's tree, placed side by side."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    x = 0.0
    for cell in cells:
        source = db.Layout()
        source.read(str(ROOT / "build" / "extracted" / f"{cell}.gds"))
        found = source.cell(cell)
        if found is None:
            sys.exit(f"build/extracted/{cell}.gds has no cell {cell}")
        target = layout.create_cell(cell)
        target.copy_tree(found)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"{cell}: {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP_UM
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--name", help="the picture's name when several cells are drawn")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()
    if len(args.cells) > 1 and not args.name:
        sys.exit("several cells need --name")
    name = args.name or args.cells[0]

    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    paths = [ROOT / "build" / "extracted" / f"{cell}.gds" for cell in args.cells] + [layers]
    for path in paths:
        if not path.is_file():
            sys.exit(f"missing {path}")

    view = lay.LayoutView()
    if len(args.cells) == 1:
        index = view.load_layout(str(paths[0]), True)
    else:
        index = view.create_layout(True)
        view.cellview(index).layout().assign(combined(args.cells, name))
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(index).layout()
    top = layout.cell(name)
    if top is None:
        sys.exit(f"no cell {name} to draw")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    out = ROOT / "doc" / f"{name}_layout.png"
    view.save_image(str(out), args.width, args.height)
    box = top.dbbox()
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
