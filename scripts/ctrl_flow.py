#!/usr/bin/env python3
# ============================================================================
# ctrl_flow.py  -  Sequencer through the stock OpenROAD flow
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"

PLATFORM = "ihp-sg13g2"
DESIGN = "sikrail_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 1

# OpenSTA gives 1e30 for a corner without a single constrained path
NO_PATH = 1e20

TIME_SCALES = {"ns": 1.0, "ps": 1e-3}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_corner_slack(path):
    """Setup and hold slack in ns for each corner of 6_corner_slack.rpt."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")

    scale = None
    corners = {}
    corner = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text:
            continue

        unit = re.fullmatch(r"Time unit:\s*(\S+)", text)
        header = re.fullmatch(r"Corner:\s*(\S+)", text)
        slack = re.fullmatch(r"worst slack (max|min)\s+(\S+)", text)

        if unit:
            if scale is not None or unit.group(1) not in TIME_SCALES:
                raise FlowError(f"{path}:{number}: unexpected time unit: {text}")
            scale = TIME_SCALES[unit.group(1)]
        elif header:
            corner = header.group(1)
            if corner in corners:
                raise FlowError(f"{path}:{number}: corner {corner} given twice")
            corners[corner] = {}
        elif slack and corner is not None and scale is not None:
            kind = "setup" if slack.group(1) == "max" else "hold"
            try:
                value = float(slack.group(2))
            except ValueError:
                raise FlowError(f"{path}:{number}: not a number: {text}") from None
            if not math.isfinite(value) or abs(value) >= NO_PATH:
                raise FlowError(f"{path}:{number}: no timed path: {text}")
            if kind in corners[corner]:
                raise FlowError(f"{path}:{number}: {kind} slack given twice")
            corners[corner][kind] = value * scale
        else:
            raise FlowError(f"{path}:{number}: unexpected line: {text}")

    for name, slacks in corners.items():
        for kind in ("setup", "hold"):
            if kind not in slacks:
                raise FlowError(f"{path}: corner {name} has no {kind} slack")
    return corners


def worst_slack(corners, kind, required=CORNERS):
    missing = [name for name in required if name not in corners]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return min(corners[name][kind] for name in required)


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int):
        raise FlowError(f"{path}: no whole number under {key}")
    return value


def count_drc_markers(path):
    """Violations listed by detailed_route -output_drc."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    text = path.read_text(errors="replace")
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def route_violations(route_metrics, drc_report):
    """DRC violations after detailed routing, plus nets that break the antenna rule."""
    drc = read_metric(route_metrics, "detailedroute__route__drc_errors")
    markers = count_drc_markers(drc_report)
    if markers != drc:
        raise FlowError(f"{drc_report}: {markers} markers, but the route log counts {drc}")
    antenna = read_metric(route_metrics, "detailedroute__antenna__violating__nets")
    if drc < 0 or antenna < 0:
        raise FlowError(f"{route_metrics}: negative count")
    return drc + antenna


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    corners = read_corner_slack(reports / "6_corner_slack.rpt")
    return {
        "route_violations": route_violations(logs / "5_2_route.json",
                                             reports / "5_route_drc.rpt"),
        "setup_slack_ns": worst_slack(corners, "setup"),
        "hold_slack_ns": worst_slack(corners, "hold"),
    }


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The flow writes a few files into the folder it runs in, so it runs in the
# work folder. Old results are removed first, because make would keep them
# after a change of the settings.

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", f"FLOW_VARIANT={VARIANT}"]
    # A make above this script passes its job server down in MAKEFLAGS, and
    # the flow's own make then ran steps out of order in parallel.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("flow stopped with status "
                        f"{done.returncode}, see {log}:\n" + "\n".join(tail))


def default_work():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=None,
                        help="flow folder (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run")
    options = parser.parse_args(argv)
    work = (options.work or default_work()).resolve()

    try:
        if not options.reports_only:
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
