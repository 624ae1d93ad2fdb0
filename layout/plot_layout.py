#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  -  Picture of a drawn cell for the datasheet
# ============================================================================
"""Usage: plot_layout.py GDS PNG [--size PIXELS]"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS file")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="longer side in pixels")
    arguments = parser.parse_args(argv)

    if not Path(arguments.gds).is_file():
        print(f"plot_layout: {arguments.gds}: no such file", file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT", "")
    colours = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(arguments.gds)
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect to the cell's
    box = view.active_cellview().cell.dbbox()
    if box.width() >= box.height():
        width = arguments.size
        height = max(1, int(arguments.size * box.height() / box.width()))
    else:
        height = arguments.size
        width = max(1, int(arguments.size * box.width() / box.height()))
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.png, width, height)
    print(f"wrote {arguments.png} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
