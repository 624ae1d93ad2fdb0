# ============================================================================
# test_resistor_layers.py  -  Known answers for resistor_layers.py
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as klayout

from gds_boxes import write_gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "resistor_layers.py"

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def read_layer(path, numbers):
    layout = klayout.Layout()
    layout.read(str(path))
    index = layout.find_layer(*numbers)
    if index is None:
        return klayout.Region()
    return klayout.Region(layout.top_cells()[0].begin_shapes_rec(index)).merged()


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


def resistor_and_tie():
    """A body 0.5 by 10 um and a substrate tie 5 um to its right."""
    return {GATPOLY: [(0, -0.4, 0.5, 10.4)],
            POLYRES: [(0, 0, 0.5, 10)],
            PSD:     [(-0.18, -0.58, 0.68, 10.58), (5.0, 0, 6.0, 1.0)],
            ACTIV:   [(5.1, 0.1, 5.9, 0.9)]}


def two_resistors():
    """The body above and a second one 2 by 10 um, 10 um to its right."""
    boxes = resistor_and_tie()
    boxes[GATPOLY].append((10, -0.4, 12, 10.4))
    boxes[POLYRES].append((10, 0, 12, 10))
    boxes[PSD].append((9.82, -0.58, 12.18, 10.58))
    return boxes


def write_list(path, *lines):
    path.write_text("# type x1 y1 x2 y2\n" + "".join(line + "\n" for line in lines))
    return path


LEFT = klayout.Region(klayout.Box(-180, -580, 680, 10580))
RIGHT = klayout.Region(klayout.Box(9820, -580, 12180, 10580))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_rhigh_gets_nsd_and_extblock_equal_to_its_psd(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    listing = write_list(tmp_path / "res.resistors", "rhigh 0 0 0.5 10")
    status, output = run(path, "--bodies", listing)
    assert status == 0, output
    assert "1 rhigh areas, 0 rppd areas" in output
    for numbers in (NSD, EXTBLOCK):
        added = read_layer(path, numbers)
        assert (added ^ LEFT).is_empty()
        assert added.area() == pytest.approx(0.86 * 11.16 * 1e6, rel=1e-6)


def test_rppd_gets_extblock_only(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    listing = write_list(tmp_path / "res.resistors", "rppd 0 0 0.5 10")
    status, output = run(path, "--bodies", listing)
    assert status == 0, output
    assert "0 rhigh areas, 1 rppd areas" in output
    assert (read_layer(path, EXTBLOCK) ^ LEFT).is_empty()
    assert read_layer(path, NSD).is_empty()


@pytest.mark.parametrize("left, right", [("rhigh", "rppd"), ("rppd", "rhigh")])
def test_each_area_takes_its_own_type(tmp_path, left, right):
    path = write_gds(tmp_path / "res.gds", two_resistors())
    listing = write_list(tmp_path / "res.resistors", f"{left} 0 0 0.5 10",
                         f"{right} 10 0 12 10")
    status, output = run(path, "--bodies", listing)
    assert status == 0, output
    rhigh = LEFT if left == "rhigh" else RIGHT
    assert (read_layer(path, NSD) ^ rhigh).is_empty()
    assert (read_layer(path, EXTBLOCK) ^ (LEFT + RIGHT)).is_empty()


def test_tie_psd_gets_no_nsd(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    run(path, "--bodies", write_list(tmp_path / "res.resistors", "rhigh 0 0 0.5 10"))
    tie = klayout.Region(klayout.Box(5000, 0, 6000, 1000))
    assert (read_layer(path, NSD) & tie).is_empty()
    assert (read_layer(path, EXTBLOCK) & tie).is_empty()


def test_output_leaves_the_input_alone(tmp_path):
    source = write_gds(tmp_path / "res.gds", resistor_and_tie())
    listing = write_list(tmp_path / "res.resistors", "rhigh 0 0 0.5 10")
    status, output = run(source, "--bodies", listing, "--output", tmp_path / "out.gds")
    assert status == 0, output
    assert read_layer(source, NSD).is_empty()
    assert not read_layer(tmp_path / "out.gds", NSD).is_empty()


def test_cell_without_resistors_is_not_rewritten(tmp_path):
    path = write_gds(tmp_path / "plain.gds", {PSD: [(0, 0, 1, 1)], ACTIV: [(0.1, 0.1, 0.9, 0.9)]})
    before = path.read_bytes()
    status, output = run(path, "--bodies", write_list(tmp_path / "plain.resistors"))
    assert status == 0, output
    assert "0 rhigh areas, 0 rppd areas" in output
    assert path.read_bytes() == before


def test_unlisted_resistor_fails(tmp_path):
    path = write_gds(tmp_path / "res.gds", two_resistors())
    listing = write_list(tmp_path / "res.resistors", "rhigh 0 0 0.5 10")
    status, output = run(path, "--bodies", listing)
    assert status == 2
    assert "holds no listed body" in output


def test_listed_body_off_polyres_fails(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    listing = write_list(tmp_path / "res.resistors", "rhigh 0 0 0.5 10", "rppd 20 0 21 5")
    status, output = run(path, "--bodies", listing)
    assert status == 2
    assert "not on PolyRes" in output


def test_missing_list_fails(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    status, output = run(path, "--bodies", tmp_path / "none.resistors")
    assert status == 2
    assert "no such file" in output


@pytest.mark.parametrize("line", ["rhigh 0 0 0.5", "poly 0 0 0.5 10", "rppd 0 0 x 10",
                                  "rppd 0.5 0 0 10"])
def test_garbled_list_fails(tmp_path, line):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    status, output = run(path, "--bodies", write_list(tmp_path / "res.resistors", line))
    assert status == 2
    assert "res.resistors:2" in output


def test_missing_file_fails(tmp_path):
    status, output = run(tmp_path / "none.gds", "--bodies",
                         write_list(tmp_path / "none.resistors"))
    assert status == 2
    assert "no such file" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    status, output = run(path, "--bodies", write_list(tmp_path / "garbled.resistors"))
    assert status == 2
    assert "can't read GDS" in output
