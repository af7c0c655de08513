#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py   PNG of a GDS layout, drawn without a GUI
# ---------------------------------------------------------------------------
"""Draws a GDS with the klayout module and the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

LAYERS = pathlib.Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/oliwid_core.gds")
    parser.add_argument("--out", default="doc/oliwid_core_layout.png")
    parser.add_argument("--width", type=int, default=800, help="pixels")
    args = parser.parse_args()

    if not pathlib.Path(args.gds).is_file():
        sys.exit(f"{args.gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYERS
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell's aspect ratio
    box = view.cellview(index).cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
