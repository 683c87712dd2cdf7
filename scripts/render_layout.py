#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# render_layout.py: PNG view of a GDS cell with KLayout              #
# ------------------------------------------------------------------ #
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render the top cell of a GDS file to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=500)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"render_layout: no file {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()
    if len(layout.top_cells()) != 1:
        sys.exit(f"render_layout: {args.gds} must hold exactly one top cell")

    # kit colours where the PDK is installed, KLayout's own otherwise
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties), True)
        colours = str(properties)
    else:
        colours = "plain"

    # white ground with dark labels, and the scale bar without the grid dots
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)

    cell = view.cellview(0).cell
    box = cell.dbbox()
    print(f"cell      = {cell.name}")
    print(f"width_um  = {box.width():.3f}")
    print(f"height_um = {box.height():.3f}")
    print(f"colours   = {colours}")
    print(f"klayout   = {db.__version__}")


if __name__ == "__main__":
    main()
