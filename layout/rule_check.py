#!/usr/bin/env python3
# ============================================================================
# rule_check.py  -  Latch-up and wide-metal spacing on GDS files
# ============================================================================
"""Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files.

Usage: rule_check.py [--layers FILE] GDS [GDS ...]

Layer numbers come from the kit's KLayout layer properties (sg13g2.lyp under
$PDK_ROOT/ihp-sg13g2), or from --layers. The exit status is 1 on a violation
and 2 on a file that can't be read.
"""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from gds_layout import GdsError, merged, read_gds

# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------
# (layer, wider than, space, parallel run above), all in um

LATCHUP_DISTANCE = 20.0

WIDE_RULES = [
    ("Metal1",    0.30,  0.22,  1.0),
    ("Metal1",   10.00,  0.60, 10.0),
    ("Metal2",    0.39,  0.24,  1.0),
    ("Metal2",   10.00,  0.60, 10.0),
    ("Metal3",    0.39,  0.24,  1.0),
    ("Metal3",   10.00,  0.60, 10.0),
    ("Metal4",    0.39,  0.24,  1.0),
    ("Metal4",   10.00,  0.60, 10.0),
    ("Metal5",    0.39,  0.24,  1.0),
    ("Metal5",   10.00,  0.60, 10.0),
    ("TopMetal2", 5.00,  5.00, 50.0),
]

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
               "Metal1.drawing", "Metal2.drawing", "Metal3.drawing",
               "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]

# Report spaces up to this multiple of the limit as the figure
FIGURE_REACH = 4.0


class RuleError(Exception):
    """An input that can't be read."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, and no --layers file was given")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layers(path):
    """Return {name: (layer, datatype)} for the layers that the rules use."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"{path}: can't read the layer map ({error})") from error
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or name not in LAYER_NAMES:
            continue
        numbers = source.split("@")[0].split("/")
        try:
            layers[name] = (int(numbers[0]), int(numbers[1]))
        except (ValueError, IndexError) as error:
            raise RuleError(f"{path}: layer {name} has no number ({source})") from error
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RuleError(f"{path}: no layer numbers for {', '.join(missing)}")
    return layers


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# The distance is found by growing the ties until they cover every N+ area.
# Growth is octagonal, so a diagonal distance reads up to 8 % short.

def uncovered(nplus, ties, distance_dbu):
    return nplus - ties.sized(distance_dbu, distance_dbu, 2)


def latchup(layout, top, layers):
    """Return the largest distance from N+ outside a well to a tie, in um.

    None means that there is no such N+ area.
    """
    active = merged(layout, top, layers["Activ.drawing"])
    psd = merged(layout, top, layers["pSD.drawing"])
    nsd_block = merged(layout, top, layers["nSD.block"])
    well = merged(layout, top, layers["NWell.drawing"])
    nplus = active - psd - nsd_block - well
    ties = (active & psd) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")

    dbu = layout.dbu
    low = 0
    high = int(round(LATCHUP_DISTANCE / dbu))
    while not uncovered(nplus, ties, high).is_empty():
        low = high
        high *= 2
        if high * dbu > 1e5:
            return float("inf")
    step = int(round(0.01 / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# Wide parts are what survives shrinking by half the width and growing back.
# The run is the projection of the facing edges onto each other.

def wide_spaces(layout, top, numbers, wider, reach, run):
    """Return the spaces, in um, beside parts wider than `wider`."""
    dbu = layout.dbu
    metal = merged(layout, top, numbers)
    half = int(round(wider / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, []
    # Unshielded, since the wide part's own copy in the metal would hide
    # a second wide line from it
    pairs = metal.separation_check(
        wide, int(round(reach / dbu)), False, db.Metrics.Euclidian, None,
        int(round(run / dbu)) + 1, None, False)
    spaces = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
    return wide, spaces


def check_file(path, layers):
    """Print the figures of one file and return its violations."""
    layout, top = read_gds(path)
    name = Path(path).name
    violations = []

    distance = latchup(layout, top, layers)
    status = "ok" if distance is None or distance <= LATCHUP_DISTANCE else "VIOLATION"
    if distance is None:
        print(f"{name}  LU.b  no N+ outside a well")
        distance = 0.0
    else:
        print(f"{name}  LU.b  N+ to substrate tie  {distance:8.2f} um"
              f"  (at most {LATCHUP_DISTANCE:.2f})  {status}")
    if distance > LATCHUP_DISTANCE:
        violations.append(f"{name}: LU.b N+ lies {distance:.2f} um from a tie")

    for layer, wider, space, run in WIDE_RULES:
        wide, spaces = wide_spaces(layout, top, layers[layer + ".drawing"],
                                   wider, space * FIGURE_REACH, run)
        rule = f"{layer} beside >{wider:g} um over >{run:g} um"
        if wide is None:
            print(f"{name}  {rule:34s}  no wide line")
            continue
        if not spaces:
            print(f"{name}  {rule:34s}  no space under {space * FIGURE_REACH:.2f} um"
                  f"  (at least {space:.2f})  ok")
            continue
        least = min(spaces)
        status = "ok" if least >= space - 1e-6 else "VIOLATION"
        print(f"{name}  {rule:34s}  {least:8.3f} um  (at least {space:.2f})  {status}")
        if status != "ok":
            count = sum(1 for value in spaces if value < space - 1e-6)
            violations.append(f"{name}: {rule} spaced {least:.3f} um, {count} places")
    return violations


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--layers", help="KLayout layer properties file")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        layers = read_layers(arguments.layers or kit_layer_file())
        violations = []
        for path in arguments.gds:
            violations += check_file(path, layers)
    except (RuleError, GdsError) as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(f"rule_check: {violation}", file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
