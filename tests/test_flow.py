import json
import subprocess
import sys

import pytest

from amprail import MeasurementError
from amprail.flow import figures, main

ROUTE_LOG = """[INFO GRT-0012] Found 3 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
"""
REPORT = {
    "finish__timing__setup__ws": 14.8556,
    "finish__timing__hold__ws": 0.2095,
    "finish__timing__drv__max_slew": 4,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 2,
}
CORNERS = """corner slow setup_slack_ns = 12.5
corner slow hold_slack_ns = 0.69
corner fast setup_slack_ns = 14.9
corner fast hold_slack_ns = 0.21
"""


def write_run(folder, route=None, report=None, route_log=ROUTE_LOG, corners=CORNERS):
    logs = folder / "logs"
    logs.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps(route or {"detailedroute__route__drc_errors": 3}))
    (logs / "6_report.json").write_text(json.dumps(report or REPORT))
    (logs / "5_2_route.log").write_text(route_log)
    (folder / "corners.log").write_text(corners)
    return str(logs), str(folder / "corners.log")


def test_known_run(tmp_path):
    parts, setup, hold = figures(*write_run(tmp_path))
    assert parts == {"routing DRC errors": 3, "antenna violations": 1, "max_slew violations": 4,
                     "max_cap violations": 0, "max_fanout violations": 2}
    assert setup == (12.5, "slow")
    assert hold == (0.2095, "flow report")


def test_printed_figures(tmp_path, capsys):
    assert main(list(write_run(tmp_path))) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 10" in lines
    assert "setup_slack_ns = 12.5000" in lines
    assert "hold_slack_ns = 0.2095" in lines


@pytest.mark.parametrize("corners, expected", [
    ("corner slow hold_slack_ns = -0.05\ncorner fast hold_slack_ns = 0.3\n", (-0.05, "slow")),
    ("corner slow hold_slack_ns = 0.3\ncorner fast hold_slack_ns = -0.05\n", (-0.05, "fast")),
    ("corner fast hold_slack_ns = -0.05\ncorner slow hold_slack_ns = 0.3\n", (-0.05, "fast")),
])
def test_worst_hold_in_both_orders(tmp_path, corners, expected):
    setup = "corner slow setup_slack_ns = 20\ncorner fast setup_slack_ns = 20\n"
    _, _, hold = figures(*write_run(tmp_path, corners=setup + corners))
    assert hold == expected


@pytest.mark.parametrize("report_ws, expected", [(-1.5, (-1.5, "flow report")), (30.0, (12.5, "slow"))])
def test_flow_report_counts_too(tmp_path, report_ws, expected):
    report = dict(REPORT, finish__timing__setup__ws=report_ws)
    _, setup, _ = figures(*write_run(tmp_path, report=report))
    assert setup == expected


def test_unconstrained_slack_fails(tmp_path):
    corners = CORNERS.replace("= 12.5", "= 1e+30")
    with pytest.raises(MeasurementError, match="no path was timed"):
        figures(*write_run(tmp_path, corners=corners))


@pytest.mark.parametrize("corners", [
    CORNERS.replace("corner fast hold_slack_ns = 0.21\n", ""),
    CORNERS.replace("0.21", "nan"),
    CORNERS.replace("0.21", "0.2.1"),
    "",
])
def test_missing_or_garbled_corner_fails(tmp_path, corners):
    with pytest.raises(MeasurementError):
        figures(*write_run(tmp_path, corners=corners))


def test_missing_antenna_check_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ANT-0002"):
        figures(*write_run(tmp_path, route_log="[INFO GRT-0012] Found 0 antenna violations.\n"))


@pytest.mark.parametrize("key, value", [
    ("finish__timing__drv__max_cap", None),
    ("finish__timing__drv__max_cap", 1.5),
    ("finish__timing__drv__max_cap", -1),
    ("finish__timing__hold__ws", "0.2"),
])
def test_missing_or_garbled_report_key_fails(tmp_path, key, value):
    report = dict(REPORT)
    if value is None:
        del report[key]
    else:
        report[key] = value
    with pytest.raises(MeasurementError):
        figures(*write_run(tmp_path, report=report))


def test_garbled_json_fails(tmp_path):
    logs, corners = write_run(tmp_path)
    (tmp_path / "logs" / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(MeasurementError, match="not JSON"):
        figures(logs, corners)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "amprail.flow", str(tmp_path / "none"),
                             str(tmp_path / "corners.log")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "amprail.flow:" in result.stderr
    assert "violations =" not in result.stdout
