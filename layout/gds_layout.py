# ============================================================================
# gds_layout.py  -  GDS reading shared by the layout scripts
# ============================================================================

from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    """A GDS file that can't be read."""


def read_gds(path):
    if not Path(path).is_file():
        raise GdsError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: can't read GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def merged(layout, top, numbers):
    """Every shape of one (layer, datatype) in the hierarchy, merged."""
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes
