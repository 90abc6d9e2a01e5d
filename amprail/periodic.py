"""Settling after a change of gain under a periodic input, from a transient wrdata file."""

import argparse
import sys

import numpy as np

from amprail import MeasurementError, checked_record, column, named_pair, read_wrdata
from amprail.worst import worst

# the output must have stayed inside the band over this long before the window ends
QUIET_S = 1e-6
# points a microsecond on the grid that the record is read on
GRID_PER_US = 100


def periodic_settling(t, y, change, period, window, tolerance):
    """Time after the change until y stays within tolerance of its value one period later.

    Under a periodic input the settled output repeats itself, so y(t) - y(t + period)
    is the part of y that has not settled, whatever the gain, offset or phase.
    The record must run to change + window + period, and y must have stayed in
    the band over the last microsecond of the window.
    """
    t, y = checked_record(t, y)
    if not (period > 0 and window > QUIET_S and tolerance > 0):
        raise MeasurementError("period, window and tolerance must be positive, "
                               f"and the window longer than {1e6 * QUIET_S:g} us")
    if change < t[0] or change + window + period > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"the change at {change:.4g} s needs the record to run to "
                               f"{change + window + period:.4g} s, it ends at {t[-1]:.4g} s")

    count = int(round(window * 1e6 * GRID_PER_US)) + 1
    after = np.linspace(0.0, window, count)
    late = np.interp(change + after + period, t, y)
    early = np.interp(change + after, t, y)
    outside = np.abs(early - late) > tolerance
    if outside[after >= window - QUIET_S].any():
        raise MeasurementError(f"the change at {change:.4g} s has not settled to "
                               f"{tolerance:.3g} V within {1e6 * window:g} us")
    return float(after[outside][-1]) if outside.any() else 0.0


def _changes(texts):
    changes = [named_pair(text, "NAME=TIME,GAIN") for text in texts]
    for name, _, gain in changes:
        if gain == 0:
            raise MeasurementError(f"change {name} has a gain of zero")
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.periodic",
        description="Settling of the output after each change of gain under a periodic input, "
                    "from an ngspice wrdata file (wr_singlescale, wr_vecnames).")
    parser.add_argument("file", help="wrdata file of a transient")
    parser.add_argument("--signal", default="v(out)")
    parser.add_argument("--period", type=float, required=True, help="period of the input, s")
    parser.add_argument("--window", type=float, required=True,
                        help="how long after each change the output is read, s")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="input amplitude, V; the band is a share of the new gain times it")
    parser.add_argument("--tolerance-pct", type=float, required=True,
                        help="settling band in percent of the new output amplitude")
    parser.add_argument("--change", action="append", required=True, metavar="NAME=TIME,GAIN",
                        help="a change of gain at TIME seconds to GAIN")
    parser.add_argument("--prefix", default="settle", help="names printed: PREFIX_NAME_us and "
                        "the worst as PREFIX_max_us")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.tolerance_pct < 50:
            raise MeasurementError("tolerance must lie between 0 and 50 %")
        if args.amplitude <= 0:
            raise MeasurementError("amplitude must be positive")
        vectors = read_wrdata(args.file)
        t, y = vectors[next(iter(vectors))], column(vectors, args.signal, args.file)
        times, names = [], []
        for name, time, gain in _changes(args.change):
            band = args.tolerance_pct / 100 * abs(gain) * args.amplitude
            settle = periodic_settling(t, y, time, args.period, args.window, band)
            print(f"{name}: to gain {gain:g}, settled to {1e3 * band:.4g} mV in "
                  f"{1e6 * settle:.4g} us", file=sys.stderr)
            print(f"{args.prefix}_{name}_us = {1e6 * settle:.5g}")
            times.append(settle)
            names.append(name)
        longest, where = worst(times, names, kind="max")
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.periodic: {error}\n")

    print(f"worst {args.prefix} at {where}")
    print(f"{args.prefix}_max_us = {1e6 * longest:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
