"""The supply bench's reading on a stand-in amplifier with a known supply current.

tests/cases/supply_standin.sp is an ideal follower whose VDD current peaks at
a chosen common mode and moves by a chosen amount with its output current, so
the worst current over the sweep and the load that gives it are known.
"""

import re
from pathlib import Path

import pytest

from standin import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "supply_standin.sp"


def run(tmp_path, include, vdd=1.8, **params):
    figures, log = run_bench(tmp_path, "supply.sp", include, vdd=vdd, **params)
    levels = re.findall(r"^cm ([0-9.eE+-]+) V:", log, re.M)
    return figures, [float(level) for level in levels], log


def test_peak_with_capacitive_load_worst(tmp_path):
    figures, _, log = run(tmp_path, STANDIN, gload="-15u")
    assert figures["idd_cap_ua"] == pytest.approx(360, abs=0.2), log[-2000:]
    assert figures["cm_worst_cap_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["idd_load_ua"] == pytest.approx(345, abs=0.2)
    assert figures["idd_ua"] == pytest.approx(360, abs=0.2)


def test_peak_with_resistive_load_worst(tmp_path):
    figures, _, log = run(tmp_path, STANDIN, gload="15u")
    assert figures["idd_load_ua"] == pytest.approx(375, abs=0.2), log[-2000:]
    assert figures["idd_cap_ua"] == pytest.approx(360, abs=0.2)
    assert figures["idd_ua"] == pytest.approx(375, abs=0.2)


def test_load_current_above_vref_taken_off(tmp_path):
    # OUT at 1.35 V sources 45 uA into 10 kOhm to VREF, and that is the load's
    figures, _, log = run(tmp_path, STANDIN, cmpeak=1.35)
    assert figures["idd_load_ua"] == pytest.approx(360, abs=0.2), log[-2000:]
    assert figures["cm_worst_load_v"] == pytest.approx(1.35, abs=1e-3)
    assert figures["idd_vref_ua"] == pytest.approx(300, abs=0.2)


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_levels_cover_the_range(tmp_path, vdd):
    _, levels, log = run(tmp_path, STANDIN, vdd=vdd)
    assert levels[0] == pytest.approx(0.1, abs=1e-6), log[-2000:]
    assert levels[-1] == pytest.approx(vdd - 0.1, abs=1e-6)
    assert any(abs(level - vdd / 2) < 1e-6 for level in levels)
    steps = [b - a for a, b in zip(levels, levels[1:])]
    assert max(steps) <= 0.05 + 1e-6 and min(steps) > 0


def test_missing_amplifier_gives_no_figure(tmp_path):
    figures, _, _ = run(tmp_path, tmp_path / "absent.sp")
    assert "idd_ua" not in figures
