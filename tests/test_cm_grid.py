"""The common-mode levels of the gm, gm_ac and margin benches.

Each bench spaces its levels evenly from 0.1 V to VDD-0.1 V. Both ends and
VDD/2 must be levels at every supply of the corners, since the worst gm
deviation and the smallest margin are often at an end, and gm is taken
relative to its value at VDD/2. The grid lines are copied out of each deck and
evaluated by ngspice alone.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = [1.62, 1.8, 1.98]


def evaluate(tmp_path, lines, vdd, step):
    """Run the grid lines with a bare supply, return (pitch, points)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    params = [line for line in lines if line.startswith(".param")]
    lets = [line for line in lines if line.startswith("let ")]
    deck = ["grid", f".param vdd={vdd} step={step}", *params, "VDD VDD 0 {vdd}", "RDD VDD 0 1k"]
    if params:
        deck += ["VPITCH PITCHN 0 {pitch}", "RPITCH PITCHN 0 1k",
                 "VPOINTS POINTSN 0 {points}", "RPOINTS POINTSN 0 1k"]
    deck += [".control", "op", f"let step = {step}"]
    if params:
        deck += ["let pitch = v(pitchn)", "let points = v(pointsn)"]
    deck += [*lets, 'echo "grid $&pitch $&points"', ".endc", ".end"]
    (tmp_path / "grid.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    match = re.search(r"^grid ([0-9.eE+-]+) ([0-9.eE+-]+)$", result.stdout, re.M)
    assert match, result.stdout[-1500:] + result.stderr[-500:]
    return float(match.group(1)), int(round(float(match.group(2))))


def grid_lines(bench):
    text = (ROOT / "benches" / bench).read_text()
    keep = re.compile(r"^(\.param (widest|intervals|pitch|points)=|let (top|intervals|pitch|points) =)")
    lines = [line for line in text.splitlines() if keep.match(line)]
    assert lines, f"{bench}: no grid lines"
    return lines


# margin.sp has its own 50 mV step
@pytest.mark.parametrize("bench, step", [("gm.sp", 0.025), ("gm.sp", 0.1), ("gm_ac.sp", 0.1),
                                         ("margin.sp", 0.05)])
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_ends_and_middle_are_levels(tmp_path, bench, step, vdd):
    pitch, points = evaluate(tmp_path, grid_lines(bench), vdd, step)
    assert 0 < pitch <= step + 1e-6
    assert points % 2 == 1
    assert abs(0.1 + (points - 1) * pitch - (vdd - 0.1)) < 1e-4
    assert abs(0.1 + (points - 1) // 2 * pitch - vdd / 2) < 1e-4


def test_old_grid_missed_the_top(tmp_path):
    """The rule the benches had before, 0.1 V plus whole steps, is caught here."""
    lines = [".param points={floor((vdd - 0.2)/step + 1e-6) + 1}", ".param pitch={step}"]
    pitch, points = evaluate(tmp_path, lines, 1.62, 0.1)
    assert abs(0.1 + (points - 1) * pitch - 1.52) > 1e-3
