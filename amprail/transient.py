"""Slew rate, settling and overload recovery from transient wrdata files."""

import argparse
import sys

import numpy as np

from amprail import MeasurementError, checked_record, column, named_pair, read_wrdata
from amprail.worst import worst

# final and initial levels are averages over this long before the window ends
AVERAGE_S = 1e-6


def average(t, y, start, stop):
    """Time average of y over [start, stop], by the trapezoid rule."""
    t, y = checked_record(t, y)
    # a window that ends at the stop time may pass the last point by rounding
    if t[-1] < stop <= t[-1] + 1e-9 * (t[-1] - t[0]):
        stop = t[-1]
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record "
                               f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (stop - start))


def step_levels(t, y, edge, end):
    """Level before the edge and final level at the end of the window."""
    if not edge < end:
        raise MeasurementError(f"step window ends at {end:.4g} s, before its edge")
    if end - edge <= 2 * AVERAGE_S:
        raise MeasurementError("step window is too short to read a final level")
    return average(t, y, edge - AVERAGE_S, edge), average(t, y, end - AVERAGE_S, end)


def settling(t, y, edge, end, tolerance):
    """Settling time after the edge to within tolerance times the step, and overshoot in percent.

    The signal must have stayed inside the band over the last microsecond,
    or it has not settled within the window.
    """
    t, y = checked_record(t, y)
    initial, final = step_levels(t, y, edge, end)
    step = final - initial
    if abs(step) == 0:
        raise MeasurementError(f"no step at {edge:.4g} s")
    after = t >= edge
    times, values = t[after & (t <= end)], y[after & (t <= end)]
    outside = np.abs(values - final) > tolerance * abs(step)
    if outside[times >= end - AVERAGE_S].any():
        raise MeasurementError(f"step at {edge:.4g} s has not settled to {100 * tolerance:g} % "
                               f"by {end:.4g} s")
    late = times[outside]
    settle = float(late[-1] - edge) if late.size else 0.0
    overshoot = 100 * max(0.0, float(np.max(np.sign(step) * (values - final))) / abs(step))
    return settle, overshoot, step


def slew_rate(t, y, edge, end, low=0.2, high=0.8):
    """Slew rate in V/s between the low and high shares of the step, positive both ways."""
    t, y = checked_record(t, y)
    initial, final = step_levels(t, y, edge, end)
    step = final - initial
    if abs(step) == 0:
        raise MeasurementError(f"no step at {edge:.4g} s")
    window = (t >= edge) & (t <= end)
    times = t[window]
    progress = (y[window] - initial) / step
    crossings = []
    for share in (low, high):
        above = np.flatnonzero(progress >= share)
        if above.size == 0 or above[0] == 0:
            raise MeasurementError(f"step at {edge:.4g} s never crosses {100 * share:g} %")
        k = above[0]
        fraction = (share - progress[k - 1]) / (progress[k] - progress[k - 1])
        crossings.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return (high - low) * abs(step) / (crossings[1] - crossings[0])


def _edges(texts):
    return [named_pair(text, "NAME=EDGE,END") for text in texts]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.transient",
        description="Settling, overshoot and slew rate of steps, or recovery after overload, "
                    "from an ngspice wrdata file (wr_singlescale, wr_vecnames).")
    parser.add_argument("file", help="wrdata file of a transient")
    parser.add_argument("--signal", default="v(out)")
    parser.add_argument("--edge", action="append", required=True, metavar="NAME=EDGE,END",
                        help="a step at EDGE seconds whose window ends at END")
    parser.add_argument("--tolerance-pct", type=float, required=True,
                        help="settling band in percent of the step")
    parser.add_argument("--prefix", default="settle",
                        help="names printed: PREFIX_NAME_us, the worst of the edges whose names "
                             "share a first word as PREFIX_WORD_max_us, and the worst of all "
                             "as PREFIX_max_us")
    parser.add_argument("--slew", nargs=2, metavar=("RISING", "FALLING"),
                        help="the edges that give the slew rates")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.tolerance_pct < 50:
            raise MeasurementError("tolerance must lie between 0 and 50 %")
        vectors = read_wrdata(args.file)
        t, y = vectors[next(iter(vectors))], column(vectors, args.signal, args.file)
        edges = _edges(args.edge)
        lines, times, overshoots, names = [], [], [], []
        for name, edge, end in edges:
            settle, overshoot, step = settling(t, y, edge, end, args.tolerance_pct / 100)
            print(f"{name}: step {step:.4g} V, settled in {1e6 * settle:.4g} us, "
                  f"overshoot {overshoot:.3g} %", file=sys.stderr)
            lines.append(f"{args.prefix}_{name}_us = {1e6 * settle:.5g}")
            lines.append(f"overshoot_{name}_pct = {overshoot:.3f}")
            times.append(settle)
            overshoots.append(overshoot)
            names.append(name)
        longest, where = worst(times, names, kind="max")
        largest, largest_where = worst(overshoots, names, kind="max")
        if args.slew:
            known = {name: (edge, end) for name, edge, end in edges}
            rates = []
            for name in args.slew:
                if name not in known:
                    raise MeasurementError(f"slew edge {name} is not one of the edges")
                rates.append(slew_rate(t, y, *known[name]))
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.transient: {error}\n")

    for line in lines:
        print(line)
    for group in dict.fromkeys(name.split("_")[0] for name in names):
        members = [k for k, name in enumerate(names) if name.split("_")[0] == group]
        if len(members) > 1:
            print(f"{args.prefix}_{group}_max_us = {1e6 * max(times[k] for k in members):.5g}")
            print(f"overshoot_{group}_max_pct = {max(overshoots[k] for k in members):.3f}")
    print(f"{args.prefix}_max_us = {1e6 * longest:.5g}")
    print(f"worst {args.prefix} at {where}, largest overshoot at {largest_where}")
    print(f"overshoot_max_pct = {largest:.3f}")
    if args.slew:
        rising, falling = (rate / 1e6 for rate in rates)
        print(f"slew_rise_v_us = {rising:.4g}")
        print(f"slew_fall_v_us = {falling:.4g}")
        print(f"slew_min_v_us = {min(rising, falling):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
