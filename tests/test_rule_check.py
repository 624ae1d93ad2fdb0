# ============================================================================
# test_rule_check.py  -  Known answers for rule_check.py
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from gds_boxes import write_gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"

sys.path.insert(0, str(SCRIPT.parent))
import rule_check  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layer_file(tmp_path_factory):
    """A layer map in the kit's format, with the numbers of the kit."""
    numbers = {"Activ.drawing": "1/0", "pSD.drawing": "14/0", "nSD.block": "7/21",
               "NWell.drawing": "31/0", "Metal1.drawing": "8/0",
               "Metal2.drawing": "10/0", "Metal3.drawing": "30/0",
               "Metal4.drawing": "50/0", "Metal5.drawing": "67/0",
               "TopMetal2.drawing": "134/0", "Metal1.pin": "8/2"}
    entries = "".join(f"<properties><name>{name}</name><source>{source}</source>"
                      "</properties>" for name, source in numbers.items())
    path = tmp_path_factory.mktemp("layers") / "layers.lyp"
    path.write_text(f"<?xml version='1.0'?><layer-properties>{entries}</layer-properties>")
    return path


def run(layer_file, *paths):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--layers", str(layer_file), *map(str, paths)],
        capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


def figure(output, rule):
    for line in output.splitlines():
        if rule in line:
            match = re.search(r"\s(\d+\.\d+) um\s", line)
            if match:
                return float(match.group(1))
    raise AssertionError(f"no figure for {rule} in:\n{output}")


def nplus_and_tie(distance, nplus_x=0.0):
    """An N+ square whose far side lies `distance` um from a tie on its right."""
    tie_x = nplus_x + distance
    return {ACTIV: [(nplus_x, 0, nplus_x + 2, 2), (tie_x, 0, tie_x + 1, 2)],
            PSD: [(tie_x - 0.1, -0.1, tie_x + 1.1, 2.1)]}


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_tie_at_15_um_passes(tmp_path, layer_file):
    status, output = run(layer_file, write_gds(tmp_path / "near.gds", nplus_and_tie(15.0)))
    assert status == 0, output
    assert figure(output, "LU.b") == pytest.approx(15.0, abs=0.05)


def test_tie_at_25_um_fails(tmp_path, layer_file):
    status, output = run(layer_file, write_gds(tmp_path / "far.gds", nplus_and_tie(25.0)))
    assert status == 1, output
    assert figure(output, "LU.b") == pytest.approx(25.0, abs=0.05)
    assert "LU.b" in output and "VIOLATION" in output


@pytest.mark.parametrize("left, right", [(12.0, 18.0), (18.0, 12.0)])
def test_latchup_takes_the_farthest_area(tmp_path, layer_file, left, right):
    tie = (0, 0, 1, 2)
    boxes = {ACTIV: [tie, (-left, 0, -left + 2, 2), (right - 1, 0, right + 1, 2)],
             PSD: [(-0.1, -0.1, 1.1, 2.1)]}
    status, output = run(layer_file, write_gds(tmp_path / "two.gds", boxes))
    assert status == 0, output
    assert figure(output, "LU.b") == pytest.approx(18.0, abs=0.05)


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path, layer_file):
    boxes = nplus_and_tie(40.0)
    boxes[NWELL] = [(-1, -1, 3, 3)]
    status, output = run(layer_file, write_gds(tmp_path / "well.gds", boxes))
    assert status == 0, output


def test_nplus_without_any_tie_fails(tmp_path, layer_file):
    boxes = {ACTIV: [(0, 0, 2, 2)]}
    status, output = run(layer_file, write_gds(tmp_path / "alone.gds", boxes))
    assert status == 1, output


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_pair(layer, space, wide_width=1.0, narrow_width=0.2, run_length=5.0, wide_first=True):
    """A wide and a narrow line side by side, `space` um apart."""
    wide = (0, 0, wide_width, run_length)
    narrow = (wide_width + space, 0, wide_width + space + narrow_width, run_length)
    if not wide_first:
        wide = (narrow_width + space, 0, narrow_width + space + wide_width, run_length)
        narrow = (0, 0, narrow_width, run_length)
    return {layer: [wide, narrow]}


def test_metal2_pair_at_020_fails(tmp_path, layer_file):
    status, output = run(layer_file, write_gds(tmp_path / "m2.gds", wide_pair(METAL2, 0.20)))
    assert status == 1, output
    assert figure(output, "Metal2 beside >0.39") == pytest.approx(0.20, abs=0.002)


def test_metal2_pair_at_025_passes(tmp_path, layer_file):
    status, output = run(layer_file, write_gds(tmp_path / "m2.gds", wide_pair(METAL2, 0.25)))
    assert status == 0, output
    assert figure(output, "Metal2 beside >0.39") == pytest.approx(0.25, abs=0.002)


@pytest.mark.parametrize("wide_first", [True, False])
def test_metal2_takes_the_closest_pair(tmp_path, layer_file, wide_first):
    boxes = wide_pair(METAL2, 0.30, wide_first=wide_first)
    offset = 20.0
    for box in wide_pair(METAL2, 0.22, wide_first=not wide_first)[METAL2]:
        boxes[METAL2].append((box[0] + offset, box[1], box[2] + offset, box[3]))
    status, output = run(layer_file, write_gds(tmp_path / "m2.gds", boxes))
    assert status == 1, output
    assert figure(output, "Metal2 beside >0.39") == pytest.approx(0.22, abs=0.002)


def test_short_run_is_not_judged(tmp_path, layer_file):
    boxes = wide_pair(METAL2, 0.20, run_length=0.8)
    status, output = run(layer_file, write_gds(tmp_path / "short.gds", boxes))
    assert status == 0, output


def test_narrow_lines_are_not_judged(tmp_path, layer_file):
    boxes = wide_pair(METAL2, 0.21, wide_width=0.39)
    status, output = run(layer_file, write_gds(tmp_path / "narrow.gds", boxes))
    assert status == 0, output
    assert "no wide line" in output


def test_metal1_threshold_is_03(tmp_path, layer_file):
    status, output = run(layer_file, write_gds(tmp_path / "m1.gds",
                                               wide_pair(METAL1, 0.20, wide_width=0.35)))
    assert status == 1, output
    assert figure(output, "Metal1 beside >0.3") == pytest.approx(0.20, abs=0.002)


# layer, failing and passing space, line sizes, figure name
LARGE_RULES = [
    (METAL2, 0.50, 0.70, dict(wide_width=12.0, narrow_width=12.0, run_length=12.0),
     "Metal2 beside >10"),
    (TOPMETAL2, 4.0, 5.5, dict(wide_width=6.0, narrow_width=2.0, run_length=60.0),
     "TopMetal2"),
]


@pytest.mark.parametrize("layer, failing, passing, sizes, name", LARGE_RULES)
def test_large_lines_need_their_own_space(tmp_path, layer_file, layer, failing,
                                          passing, sizes, name):
    path = write_gds(tmp_path / "large.gds", wide_pair(layer, failing, **sizes))
    status, output = run(layer_file, path)
    assert status == 1, output
    assert figure(output, name) == pytest.approx(failing, abs=0.002)
    path = write_gds(tmp_path / "large.gds", wide_pair(layer, passing, **sizes))
    status, output = run(layer_file, path)
    assert status == 0, output


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, layer_file):
    status, output = run(layer_file, tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in output


def test_garbled_gds_fails(tmp_path, layer_file):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    status, output = run(layer_file, path)
    assert status == 2
    assert "can't read GDS" in output


def test_missing_layer_map_fails(tmp_path):
    gds = write_gds(tmp_path / "ok.gds", nplus_and_tie(15.0))
    status, output = run(tmp_path / "absent.lyp", gds)
    assert status == 2
    assert "layer map" in output


def test_layer_map_without_metal_fails(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                    "<source>1/0</source></properties></layer-properties>")
    gds = write_gds(tmp_path / "ok.gds", nplus_and_tie(15.0))
    status, output = run(path, gds)
    assert status == 2
    assert "Metal2.drawing" in output


def test_one_bad_file_fails_the_run(tmp_path, layer_file):
    good = write_gds(tmp_path / "good.gds", nplus_and_tie(15.0))
    status, _ = run(layer_file, good, tmp_path / "absent.gds")
    assert status == 2
