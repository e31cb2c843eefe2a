#!/usr/bin/env python3
"""Renders a GDS cell to a small PNG with the kit's layer colours.

Writes doc/<cell>_layout.png from build/extracted/<cell>.gds, which `signoff extract` writes.
"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    gds = ROOT / "build" / "extracted" / f"{args.cell}.gds"
    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for path in (gds, layers):
        if not path.is_file():
            sys.exit(f"missing {path}")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{gds} has no cell {args.cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()

    out = ROOT / "doc" / f"{args.cell}_layout.png"
    view.save_image(str(out), args.width, args.height)
    box = top.dbbox()
    print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
