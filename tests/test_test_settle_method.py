"""The test_settle bench's figures on a stand-in with known time constants.

tests/cases/test_settle_standin.sp joins ATEST (100 pF in the bench) at the
frame's end to VSTEER or VTAIL, as the frame's route bits ask, each a level
set by INP behind a resistor, so ATEST rises from 0 V exponentially and comes
within 5 mV of its final level V after tau * ln(V / 5 mV).
"""

import math
from pathlib import Path

import pytest

from standin import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "test_settle_standin.sp"


def run(tmp_path, **params):
    return run_bench(tmp_path, "datasheet/test_settle.sp", STANDIN, **params)


def test_each_case_reads_its_own_route_and_level(tmp_path):
    # VSTEER is INP behind 50 kOhm (tau 5 us), VTAIL is INP/2 + 0.3 V behind
    # 120 kOhm (tau 12 us); INP is 0.1 V or 1.7 V
    figures, log = run(tmp_path, rsteer="50k", rtail="120k")
    expected = {
        "steer_low_settle_us": 5 * math.log(0.1 / 5e-3),
        "steer_high_settle_us": 5 * math.log(1.7 / 5e-3),
        "tail_low_settle_us": 12 * math.log(0.35 / 5e-3),
        "tail_high_settle_us": 12 * math.log(1.15 / 5e-3),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.2), (name, log[-2000:])
    assert figures["settle_worst_us"] == pytest.approx(max(expected.values()), abs=0.2)
    # the slowest case's drift over the run's last windows, centred 117.148
    # and 127.148 us after the frame, and ATEST on the routed node
    drift = 1e3 * 1.15 * (math.exp(-117.148 / 12) - math.exp(-127.148 / 12))
    assert figures["drift_worst_mv"] == pytest.approx(drift, abs=0.005)
    assert figures["trace_worst_mv"] < 0.01


def test_slow_route_shows_its_drift(tmp_path):
    # tau 30 us on VTAIL: 1.15 V e^(-t/tau) at the same windows differs by
    # about 6.6 mV
    figures, log = run(tmp_path, rtail="300k")
    expected = 1e3 * 1.15 * (math.exp(-117.148 / 30) - math.exp(-127.148 / 30))
    assert figures["drift_worst_mv"] == pytest.approx(expected, rel=0.05), log[-2000:]
