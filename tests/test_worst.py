import numpy as np
import pytest

from amprail import MeasurementError
from amprail.worst import worst


@pytest.mark.parametrize("values, positions", [
    ([62.0, 48.5, 57.0], ["cm_low", "cm_mid", "cm_high"]),
    ([57.0, 48.5, 62.0], ["cm_high", "cm_mid", "cm_low"]),
])
def test_min_in_both_orders(values, positions):
    assert worst(values, positions, kind="min") == (48.5, "cm_mid")


@pytest.mark.parametrize("values, positions", [
    ([-71.0, -58.0, -64.0], [0.1, 0.9, 1.7]),
    ([-64.0, -58.0, -71.0], [1.7, 0.9, 0.1]),
])
def test_max_in_both_orders(values, positions):
    assert worst(values, positions, kind="max") == (-58.0, 0.9)


def test_first_and_last_positions():
    assert worst([1.0, 2.0, 3.0], "abc", kind="min") == (1.0, "a")
    assert worst([1.0, 2.0, 3.0], "abc", kind="max") == (3.0, "c")
    assert worst([3.0, 2.0, 1.0], "abc", kind="min") == (1.0, "c")
    assert worst([3.0, 2.0, 1.0], "abc", kind="max") == (3.0, "a")


def test_tie_goes_to_first():
    assert worst([2.0, 1.0, 1.0], ["a", "b", "c"]) == (1.0, "b")


def test_numpy_input():
    assert worst(np.array([4.0, -2.0, 3.0]), np.array([10, 20, 30]), kind="min") == (-2.0, 20)


def test_default_is_min():
    assert worst([5.0, 4.0], ["a", "b"]) == (4.0, "b")


@pytest.mark.parametrize("values, positions, kind, message", [
    ([], [], "min", "no values"),
    ([1.0, float("nan")], ["a", "b"], "min", "nan"),
    ([float("nan"), 1.0], ["a", "b"], "max", "nan"),
    ([1.0, float("inf")], ["a", "b"], "max", "inf"),
    ([1.0, 2.0], ["a"], "min", "positions"),
    ([1.0, "high"], ["a", "b"], "min", "not a number"),
    ([1.0, None], ["a", "b"], "min", "not a number"),
    ([1.0, 2.0], ["a", "b"], "worst", "kind"),
])
def test_bad_input_fails(values, positions, kind, message):
    with pytest.raises(MeasurementError, match=message):
        worst(values, positions, kind=kind)
