# ============================================================================
# test_ctrl_flow.py  -  Known answers for ctrl_flow.py
# ============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_flow.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import ctrl_flow as flow  # noqa: E402


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def work_folder(root, slack="ctrl_flow_slack.rpt", route="ctrl_flow_route.json",
                drc="ctrl_flow_route_drc.rpt"):
    """A flow folder laid out as the flow leaves it, from the case files."""
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, target in ((slack, reports / "6_corner_slack.rpt"),
                         (route, logs / "5_2_route.json"),
                         (drc, reports / "5_route_drc.rpt")):
        if name:
            shutil.copy(CASES / name, target)
    return root


def cli(work):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(SCRIPT), "--reports-only", "--work", str(work)]
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def corners(**slacks):
    return {name: {"setup": setup, "hold": hold} for name, (setup, hold) in slacks.items()}


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_known_answer():
    read = flow.read_corner_slack(CASES / "ctrl_flow_slack.rpt")
    assert read["slow"] == pytest.approx({"setup": 98.254, "hold": 0.3906})
    assert read["fast"] == pytest.approx({"setup": 99.1888, "hold": 0.1314})
    assert flow.worst_slack(read, "setup") == pytest.approx(98.254, abs=1e-6)
    assert flow.worst_slack(read, "hold") == pytest.approx(0.1314, abs=1e-6)


def test_slack_in_picoseconds_keeps_sign():
    read = flow.read_corner_slack(CASES / "ctrl_flow_slack_ps.rpt")
    assert flow.worst_slack(read, "setup") == pytest.approx(98.254, abs=1e-6)
    assert flow.worst_slack(read, "hold") == pytest.approx(-0.052, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_either_order(order):
    values = {"slow": (12.5, 0.40), "fast": (30.0, 0.15)}
    read = corners(**{name: values[name] for name in order})
    assert flow.worst_slack(read, "setup") == 12.5
    assert flow.worst_slack(read, "hold") == 0.15


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_negative_either_order(order):
    values = {"slow": (-0.3, 0.2), "fast": (0.1, -0.05)}
    read = corners(**{name: values[name] for name in order})
    assert flow.worst_slack(read, "setup") == -0.3
    assert flow.worst_slack(read, "hold") == -0.05


def test_missing_corner_fails():
    read = flow.read_corner_slack(CASES / "ctrl_flow_slack_one_corner.rpt")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(read, "setup")


@pytest.mark.parametrize("text, says", [
    ("", "no slack for corner"),
    ("Corner: slow\nworst slack max 1.0\nworst slack min 0.1\n", "unexpected line"),
    ("Time unit: us\nCorner: slow\n", "unexpected time unit"),
    ("Time unit: ns\nCorner: slow\nworst slack max 1.0\n", "no hold slack"),
    ("Time unit: ns\nCorner: slow\nworst slack max 1.0\nworst slack max 2.0\n", "twice"),
    ("Time unit: ns\nCorner: slow\nworst slack max 1e+30\nworst slack min 0.1\n", "no timed path"),
    ("Time unit: ns\nCorner: slow\nworst slack max nan\nworst slack min 0.1\n", "no timed path"),
    ("Time unit: ns\nworst slack max 1.0\n", "unexpected line"),
])
def test_garbled_slack_fails(tmp_path, text, says):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match=says):
        flow.worst_slack(flow.read_corner_slack(path), "hold")


def test_garbled_number_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_corner_slack(CASES / "ctrl_flow_slack_garbled.rpt")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_corner_slack(tmp_path / "6_corner_slack.rpt")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_known_answer():
    count = flow.route_violations(CASES / "ctrl_flow_route.json",
                                  CASES / "ctrl_flow_route_drc.rpt")
    assert count == 3


def test_route_clean(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0,
                                   "detailedroute__antenna__violating__nets": 0}))
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow.route_violations(metrics, drc) == 0


def test_route_count_mismatch_fails(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    with pytest.raises(flow.FlowError, match="markers"):
        flow.route_violations(CASES / "ctrl_flow_route.json", drc)


@pytest.mark.parametrize("text", [
    "{\"detailedroute__route__drc_errors\": 2",
    "{\"detailedroute__route__drc_errors\": \"2\", "
    "\"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__antenna__violating__nets\": 0}",
    "[2, 0]",
])
def test_garbled_route_metrics_fail(tmp_path, text):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, CASES / "ctrl_flow_route_drc.rpt")


def test_missing_route_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_2_route.json", CASES / "ctrl_flow_route_drc.rpt")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(CASES / "ctrl_flow_route.json", tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_three_figures(tmp_path):
    done = cli(work_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 98.2540",
        "hold_slack_ns = 0.1314",
    ]


@pytest.mark.parametrize("missing", ["slack", "route", "drc"])
def test_cli_missing_report_fails(tmp_path, missing):
    done = cli(work_folder(tmp_path, **{missing: None}))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


def test_cli_missing_corner_fails(tmp_path):
    done = cli(work_folder(tmp_path, slack="ctrl_flow_slack_one_corner.rpt"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "fast" in done.stderr
