# ============================================================================
# test_lvs_values.py  -  Known answers for lvs_values.py
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lvs_values.py"

# As xschem 3.4.7 writes the kit's rppd and rhigh into an LVS netlist
NETLIST = """\
.subckt cell A B VSS
RRZP A B expr_eng( ( 70.0e-6 / 1e-6 + 260.0 * ( (0 + 1)* 33e-6 + ( 1.081*( 1e-6 + 6.0e-9 ) + 0.18e-6 )*0 ) / ( 1e-6 + 6.0e-9 ) )
+ / 1 ) $SUB=VSS $[rppd] w=1e-6 l=33e-6 b=0 m=1
RRF A B expr_eng( ( 1.6e-4 / 0.5e-6 + 1360.0 * ( (0 + 1)* 13.5e-6 + ( 1.081*( 0.5e-6 - 0.04e-6 ) + 0.18e-6 )*0 ) / (
+ 0.5e-6 - 0.04e-6 ) ) / 1 ) $SUB=VSS $[rhigh] w=0.5e-6 l=13.5e-6 b=0 m=1
MM1 A B VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
+ extra=1
.ends
"""


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def test_values_in_ohms(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    result = run(netlist)
    assert result.returncode == 0, result.stderr
    lines = netlist.read_text().splitlines()
    assert "expr_eng" not in netlist.read_text()
    assert lines[1] == "RRZP A B 8598.83 $SUB=VSS $[rppd] w=1e-6 l=33e-6 b=0 m=1"
    assert lines[2] == "RRF A B 40233 $SUB=VSS $[rhigh] w=0.5e-6 l=13.5e-6 b=0 m=1"


def test_other_lines_kept(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    output = tmp_path / "mended.spice"
    assert run(netlist, "--output", output).returncode == 0
    lines = output.read_text().splitlines()
    assert lines[0] == ".subckt cell A B VSS"
    assert lines[3:] == ["MM1 A B VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1", "+ extra=1", ".ends"]
    assert netlist.read_text() == NETLIST


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_names_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("R1 A B expr_eng( 2 * rsh ) m=1\n")
    result = run(netlist)
    assert result.returncode == 2
    assert "not arithmetic" in result.stderr


def test_unbalanced_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("R1 A B expr_eng( ( 2 * 3 ) m=1\n.ends\n")
    assert run(netlist).returncode == 2
