#!/usr/bin/env python3
# ============================================================================
# rhigh_layers.py  -  nSD and EXTBlock over Magic's rhigh resistors
# ============================================================================
"""Usage: rhigh_layers.py GDS [--output GDS]

Magic marks an rhigh body with PolyRes and covers it with pSD, but writes
neither nSD nor EXTBlock. Both must equal that pSD area (Rhi.b, Rhi.e), so
every merged pSD shape that touches PolyRes is copied onto them. The file is
rewritten in place unless --output is given, and left alone when it holds
no rhigh. The exit status is 2 on a file that can't be read.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gds_layout import GdsError, merged, read_gds

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


def add_layers(layout, top):
    """Add nSD and EXTBlock over every rhigh and return how many areas."""
    bodies = merged(layout, top, POLYRES)
    areas = merged(layout, top, PSD).interacting(bodies)
    for numbers in (NSD, EXTBLOCK):
        index = layout.layer(*numbers)
        existing = db.Region(top.shapes(index))
        top.shapes(index).clear()
        top.shapes(index).insert((existing + areas).merged())
    return areas.count()


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)

    try:
        layout, top = read_gds(arguments.gds)
    except GdsError as error:
        print(f"rhigh_layers: {error}", file=sys.stderr)
        return 2

    count = add_layers(layout, top)
    output = arguments.output or arguments.gds
    if count or arguments.output:
        layout.write(str(output))
    print(f"rhigh_layers: {Path(output).name}  {count} rhigh areas")
    return 0


if __name__ == "__main__":
    sys.exit(main())
