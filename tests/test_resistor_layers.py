# ============================================================================
# test_rhigh_layers.py  -  Known answers for rhigh_layers.py
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as klayout

from gds_boxes import write_gds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rhigh_layers.py"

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
    """An rhigh body 0.5 by 10 um and a substrate tie 5 um to its right."""
    return {GATPOLY: [(0, -0.4, 0.5, 10.4)],
            POLYRES: [(0, 0, 0.5, 10)],
            PSD:     [(-0.18, -0.58, 0.68, 10.58), (5.0, 0, 6.0, 1.0)],
            ACTIV:   [(5.1, 0.1, 5.9, 0.9)]}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_nsd_and_extblock_equal_the_resistor_psd(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    status, output = run(path)
    assert status == 0, output
    assert "1 rhigh areas" in output
    expected = klayout.Region(klayout.Box(-180, -580, 680, 10580))
    for numbers in (NSD, EXTBLOCK):
        added = read_layer(path, numbers)
        assert (added ^ expected).is_empty()
        assert added.area() == pytest.approx(0.86 * 11.16 * 1e6, rel=1e-6)


def test_tie_psd_gets_no_nsd(tmp_path):
    path = write_gds(tmp_path / "res.gds", resistor_and_tie())
    run(path)
    tie = klayout.Region(klayout.Box(5000, 0, 6000, 1000))
    assert (read_layer(path, NSD) & tie).is_empty()


def test_output_leaves_the_input_alone(tmp_path):
    source = write_gds(tmp_path / "res.gds", resistor_and_tie())
    status, output = run(source, "--output", tmp_path / "out.gds")
    assert status == 0, output
    assert read_layer(source, NSD).is_empty()
    assert not read_layer(tmp_path / "out.gds", NSD).is_empty()


def test_cell_without_rhigh_is_not_rewritten(tmp_path):
    path = write_gds(tmp_path / "plain.gds", {PSD: [(0, 0, 1, 1)], ACTIV: [(0.1, 0.1, 0.9, 0.9)]})
    before = path.read_bytes()
    status, output = run(path)
    assert status == 0, output
    assert "0 rhigh areas" in output
    assert path.read_bytes() == before


def test_missing_file_fails(tmp_path):
    status, output = run(tmp_path / "none.gds")
    assert status == 2
    assert "no such file" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    status, output = run(path)
    assert status == 2
    assert "can't read GDS" in output
