#!/usr/bin/env python3
# ============================================================================
# resistor_layers.py  -  EXTBlock and nSD over Magic's poly resistors
# ============================================================================
"""Usage: resistor_layers.py GDS --bodies LIST [--output GDS]

Magic marks an rhigh or rppd body with PolyRes and covers it with pSD, the
same for both, and writes neither EXTBlock nor nSD. Both types need
EXTBlock over their pSD area, and rhigh needs nSD there too (Rhi.b, Rhi.e).
LIST, written by draw_layout.tcl, names each body's type: a line
"TYPE X1 Y1 X2 Y2" in um, with TYPE rhigh or rppd, and '#' comments.

Every merged pSD area that touches PolyRes must hold listed bodies of one
type, and every listed body must lie on PolyRes. The file is rewritten in
place unless --output is given, and left alone when it holds no resistor.
The exit status is 2 on a file or list that can't be read or doesn't match.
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

TYPES = ("rhigh", "rppd")


# ----------------------------------------------------------------------------
# Body list
# ----------------------------------------------------------------------------

def read_bodies(path):
    """Return [(type, x1, y1, x2, y2)] in um from a body list."""
    if not Path(path).is_file():
        raise GdsError(f"{path}: no such file")
    bodies = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != 5 or text[0] not in TYPES:
            raise GdsError(f"{path}:{number}: not 'rhigh|rppd x1 y1 x2 y2': {line}")
        try:
            x1, y1, x2, y2 = (float(value) for value in text[1:])
        except ValueError:
            raise GdsError(f"{path}:{number}: not a number: {line}") from None
        if x2 <= x1 or y2 <= y1:
            raise GdsError(f"{path}:{number}: empty body: {line}")
        bodies.append((text[0], x1, y1, x2, y2))
    return bodies


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

def add_layers(layout, top, bodies):
    """Add EXTBlock over every resistor and nSD over rhigh; return the counts."""
    polyres = merged(layout, top, POLYRES)
    areas = merged(layout, top, PSD).interacting(polyres)
    marks = {kind: db.Region() for kind in TYPES}
    for kind, *box in bodies:
        body = db.Region(db.Box(*(round(value / layout.dbu) for value in box)))
        if (body & polyres).area() != body.area():
            raise GdsError(f"listed {kind} body {box} is not on PolyRes")
        marks[kind] += body

    chosen = {kind: db.Region() for kind in TYPES}
    for area in areas.each():
        shape = db.Region(area)
        found = [kind for kind in TYPES if not (marks[kind] & shape).is_empty()]
        if len(found) != 1:
            what = "no listed body" if not found else "both types"
            raise GdsError(f"resistor area at {area.bbox()} holds {what}")
        chosen[found[0]] += shape

    for numbers, covered in ((EXTBLOCK, areas), (NSD, chosen["rhigh"])):
        index = layout.layer(*numbers)
        existing = db.Region(top.shapes(index))
        top.shapes(index).clear()
        top.shapes(index).insert((existing + covered).merged())
    return {kind: chosen[kind].count() for kind in TYPES}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--bodies", required=True)
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)

    try:
        layout, top = read_gds(arguments.gds)
        bodies = read_bodies(arguments.bodies)
        counts = add_layers(layout, top, bodies)
    except GdsError as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        return 2

    output = arguments.output or arguments.gds
    if sum(counts.values()) or arguments.output:
        layout.write(str(output))
    print(f"resistor_layers: {Path(output).name}  {counts['rhigh']} rhigh areas, "
          f"{counts['rppd']} rppd areas")
    return 0


if __name__ == "__main__":
    sys.exit(main())
