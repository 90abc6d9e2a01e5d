"""The test_mode bench's settling figures on a stand-in with known time constants.

tests/cases/test_mode_standin.sp joins ATEST (100 pF in the bench) to a source
behind a resistor at each route's frame, so ATEST settles exponentially and the
time to come within 5 mV of its final value is tau * ln(step / 5 mV).
"""

import math
from pathlib import Path

import pytest

from standin import run_bench

STANDIN = Path(__file__).resolve().parent / "cases" / "test_mode_standin.sp"


def run(tmp_path, **params):
    return run_bench(tmp_path, "test_mode.sp", STANDIN, **params)


def test_settling_of_each_route(tmp_path):
    # VSTEER: 0 V to 1.2 V with tau 5 us; VTAIL: 1.2 V to 0.8 V with tau 6 us
    figures, log = run(tmp_path, rsteer="50k", rtail="60k")
    assert figures["steer_settle_us"] == pytest.approx(5 * math.log(1.2 / 5e-3), abs=0.2), log[-2000:]
    assert figures["tail_settle_us"] == pytest.approx(6 * math.log(0.4 / 5e-3), abs=0.2)
    assert figures["settle_worst_us"] == pytest.approx(figures["steer_settle_us"])
    # 1.2 V e^(-72/5) is left of the VSTEER step ten microseconds before the hold ends
    assert figures["steer_drift_mv"] < 0.1 and figures["tail_drift_mv"] < 0.1
    # ATEST follows its node once settled, and the swing is that of a flat node
    assert figures["trace_err_mv"] < 0.01
    assert figures["swing_least_mv"] < 0.01


def test_slow_route_shows_its_drift(tmp_path):
    # tau 30 us on VTAIL: 0.4 V e^(-t/tau) at the hold's last two windows,
    # centred 69.15 and 79.15 us after the frame, differ by about 12 mV
    figures, log = run(tmp_path, rtail="300k")
    expected = 1e3 * 0.4 * (math.exp(-69.148 / 30) - math.exp(-79.148 / 30))
    assert figures["tail_drift_mv"] == pytest.approx(expected, abs=0.3), log[-2000:]
    assert figures["steer_drift_mv"] < 0.1
