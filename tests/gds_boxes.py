# ============================================================================
# gds_boxes.py  -  Small GDS files for the layout script tests
# ============================================================================

import klayout.db as klayout


def write_gds(path, boxes):
    """Write boxes {(layer, datatype): [(x1, y1, x2, y2), ...]} in um."""
    layout = klayout.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for numbers, shapes in boxes.items():
        index = layout.layer(*numbers)
        for box in shapes:
            top.shapes(index).insert(klayout.DBox(*box))
    layout.write(str(path))
    return path
