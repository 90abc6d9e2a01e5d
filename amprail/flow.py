"""Violations and worst slack of the OpenROAD flow run on testctl."""

import argparse
import json
import math
import os
import re
import sys

from amprail import MeasurementError

CORNERS = ("slow", "fast")
DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CORNER_LINE = re.compile(r"corner (\S+) (setup|hold)_slack_ns = (\S+)$")

# OpenSTA gives a slack of about 1e30 when no path is constrained.
UNCONSTRAINED = 1e6


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) \
            or value < 0:
        raise MeasurementError(f"{path}: no count {key} (found {value!r})")
    return int(value)


def slack(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} is {value!r}, not a number")
    if abs(value) > UNCONSTRAINED:
        raise MeasurementError(f"{path}: {name} is {value:g}, so no path was timed")
    return float(value)


def antenna_violations(path):
    """Net violations of the last antenna check in the routing log."""
    with open(path) as handle:
        found = ANTENNA_LINE.findall(handle.read())
    if not found:
        raise MeasurementError(f"{path}: no antenna check result (ANT-0002)")
    return int(found[-1])


def corner_slacks(path):
    """{(corner, 'setup' or 'hold'): slack in ns} from the corner STA log."""
    slacks = {}
    with open(path) as handle:
        for line in handle:
            match = CORNER_LINE.match(line.strip())
            if not match:
                continue
            corner, kind, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
            slacks[(corner, kind)] = slack(value, f"{kind} slack at {corner}", path)
    missing = [f"{kind} at {corner}" for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def figures(logs, corners_log):
    """Violations and worst setup and hold slack, each with where it was found."""
    route_json = os.path.join(logs, "5_2_route.json")
    report_json = os.path.join(logs, "6_report.json")
    route = read_json(route_json)
    report = read_json(report_json)

    parts = {"routing DRC errors": count(route, "detailedroute__route__drc_errors", route_json),
             "antenna violations": antenna_violations(os.path.join(logs, "5_2_route.log"))}
    for key in DRV_KEYS:
        parts[key.rsplit("__", 1)[1] + " violations"] = count(report, key, report_json)

    slacks = corner_slacks(corners_log)
    setup = [(slacks[(corner, "setup")], corner) for corner in CORNERS]
    hold = [(slacks[(corner, "hold")], corner) for corner in CORNERS]
    setup.append((slack(report.get("finish__timing__setup__ws"), "setup ws", report_json),
                  "flow report"))
    hold.append((slack(report.get("finish__timing__hold__ws"), "hold ws", report_json),
                 "flow report"))
    return parts, min(setup), min(hold)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.flow",
        description="Violations and worst slack over the slow and fast corners of the flow run.")
    parser.add_argument("logs", help="the flow's log folder, with 5_2_route.* and 6_report.json")
    parser.add_argument("corners_log", help="log of flow/corners.tcl")
    args = parser.parse_args(argv)

    try:
        parts, setup, hold = figures(args.logs, args.corners_log)
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.flow: {error}\n")

    for name, value in parts.items():
        print(f"{name}: {value}")
    print(f"worst setup slack {setup[0]:.4f} ns ({setup[1]})")
    print(f"worst hold slack {hold[0]:.4f} ns ({hold[1]})")
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
