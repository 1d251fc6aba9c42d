#!/usr/bin/env python3
"""Render a GDS to PNG without a display, in the kit's layer colours."""

import argparse
import os
import pathlib

import klayout.lay as lay

PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    if cell:
        view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=2000)
    parser.add_argument("--cell")
    args = parser.parse_args()
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    width, height = render(args.gds, args.png, args.width, args.cell)
    print(f"wrote {args.png} ({width} x {height})")


if __name__ == "__main__":
    main()
