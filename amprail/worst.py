"""Worst figure over a sweep, with where it happened."""

import math

from amprail import MeasurementError


def worst(values, positions, kind="min"):
    """Return (value, position) of the lowest (kind='min') or highest ('max') value.

    A tie goes to the first of the tied values.
    """
    values = list(values)
    positions = list(positions)
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be min or max, not {kind!r}")
    if not values:
        raise MeasurementError("no values to pick from")
    if len(values) != len(positions):
        raise MeasurementError(f"{len(values)} values against {len(positions)} positions")
    numbers = []
    for value, position in zip(values, positions):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"value at {position} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"value at {position} is {number}")
        numbers.append(number)

    pick = min if kind == "min" else max
    index = pick(range(len(numbers)), key=numbers.__getitem__)
    return numbers[index], positions[index]
