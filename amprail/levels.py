"""Common-mode rejection from a staircase, and the linear range from slow ramps."""

import argparse
import os
import re
import sys

import numpy as np

from amprail import MeasurementError, column, read_wrdata
from amprail.transient import average
from amprail.worst import worst


def staircase(t, signals, start, period, window):
    """Average of each signal over the last `window` of every whole period after `start`."""
    t = np.asarray(t, dtype=float)
    if not 0 < window < period:
        raise MeasurementError("window must be shorter than the period")
    count = int(np.floor((t[-1] - start) / period + 1e-9))
    if count < 2:
        raise MeasurementError(f"fewer than two levels after {start:.4g} s")
    ends = start + period * np.arange(1, count + 1)
    return [np.array([average(t, signal, end - window, end) for end in ends])
            for signal in signals]


def cmrr(cm, offset):
    """CMRR over the whole range and the lowest between neighbouring levels.

    Returns (range_db, lowest_db, cm_of_lowest), where range_db takes the
    offset's whole spread against the common-mode span, and the lowest
    local figure is placed at the middle of its two levels.
    """
    cm = np.asarray(cm, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if cm.shape != offset.shape or cm.size < 2:
        raise MeasurementError("common mode and offset must be equal, with two levels or more")
    steps = np.diff(cm)
    if np.any(steps <= 0):
        raise MeasurementError("common-mode levels must rise")
    spread = np.ptp(offset)
    if spread == 0:
        raise MeasurementError("offset does not change at all, which no circuit does")
    range_db = 20 * np.log10((cm[-1] - cm[0]) / spread)
    changes = np.abs(np.diff(offset))
    # a segment with no change at all is capped rather than infinite
    local = 20 * np.log10(steps / np.maximum(changes, steps * 1e-9))
    middles = (cm[1:] + cm[:-1]) / 2
    lowest, where = worst(local, list(middles), kind="min")
    return float(range_db), lowest, float(where)


def linear_range(x, y, gain, centre, limit=0.01, width=0.025):
    """Lowest and highest x reached from `centre` with every local gain within `limit`.

    The local gain is the slope of y over x across `width`, read on a grid
    of width/5 steps. Walking out from the centre, the range ends at the
    outer edge of the last window that is still within the limit.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 4:
        raise MeasurementError("ramp records must be equal, with four points or more")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] + width < centre < x[-1] - width:
        raise MeasurementError(f"centre {centre:.4g} is not inside the ramp")
    grid = np.arange(x[0], x[-1] - width + 1e-12, width / 5)
    slopes = (np.interp(grid + width, x, y) - np.interp(grid, x, y)) / width
    good = np.abs(slopes / gain - 1) <= limit

    mid = int(np.argmin(np.abs(grid + width / 2 - centre)))
    if not good[mid]:
        raise MeasurementError(f"gain is off by more than {100 * limit:g} % at the centre")
    low = mid
    while low > 0 and good[low - 1]:
        low -= 1
    high = mid
    while high < grid.size - 1 and good[high + 1]:
        high += 1
    return float(grid[low]), float(grid[high] + width)


GM_LINE = re.compile(r"^atest (\d+) cm (\S+): gm (\S+) S$")


def read_gm_log(text, atest=0):
    """Common mode and gm of each level that benches/gm.sp printed with ATEST at one side."""
    points = []
    for line in text.splitlines():
        match = GM_LINE.match(line.strip())
        if not match or int(match.group(1)) != atest:
            continue
        try:
            points.append((float(match.group(2)), float(match.group(3))))
        except ValueError:
            raise MeasurementError(f"not a number in {line.strip()!r}") from None
    if len(points) < 3:
        raise MeasurementError(f"{len(points)} gm levels with ATEST side {atest}, need three or more")
    cm, gm = (np.array(column) for column in zip(*points))
    if np.any(np.diff(cm) <= 0) or np.any(gm <= 0):
        raise MeasurementError("gm levels must rise in common mode and be positive")
    return cm, gm


def _vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasurementError("SIGNOFF_VDD is not set, give --vdd")
    return float(text)


def cmrr_command(args):
    vectors = read_wrdata(args.file)
    t = vectors[next(iter(vectors))]
    cm, out = staircase(t, [column(vectors, "v(inp)", args.file),
                            column(vectors, "v(out)", args.file)],
                        args.start, args.period, args.window)
    vdd = args.vdd if args.vdd is not None else _vdd()
    if cm[0] > 0.1 + 0.005 or cm[-1] < vdd - 0.1 - 0.005:
        raise MeasurementError(f"levels run from {cm[0]:.4g} to {cm[-1]:.4g} V, "
                               f"short of 0.1 V to VDD-0.1 V")
    offset = out - cm
    range_db, lowest, where = cmrr(cm, offset)
    if args.curve:
        np.savetxt(args.curve, np.column_stack([cm, 1e6 * offset]), fmt="%.6g",
                   delimiter=",", header="cm_v,offset_uv", comments="")
    return [f"cmrr_db = {range_db:.4g}",
            f"cmrr_local_min_db = {lowest:.4g}",
            f"cmrr_local_min_cm_v = {where:.4g}",
            f"offset_spread_uv = {1e6 * np.ptp(offset):.4g}"]


def range_command(args):
    vectors = read_wrdata(args.file)
    t = vectors[next(iter(vectors))]
    vdd = args.vdd if args.vdd is not None else _vdd()
    lines = []
    for text in args.ramp:
        try:
            name, gain, first, last = text.split(",")
            gain, first, last = float(gain), float(first), float(last)
        except ValueError:
            raise MeasurementError(f"ramp {text!r} is not NAME,GAIN,START,END") from None
        side = name.rsplit("_", 1)[-1]
        if side not in ("low", "high"):
            raise MeasurementError(f"ramp name {name} must end in _low or _high")
        window = (t >= first) & (t <= last)
        if window.sum() < 4:
            raise MeasurementError(f"ramp {name} has no record between {first:g} and {last:g} s")
        vref = column(vectors, "v(vref)", args.file)[window]
        x = column(vectors, "v(inp)", args.file)[window] - vref
        y = column(vectors, "v(out)", args.file)[window] - vref
        width = args.width / gain
        # walk out from two slope widths inside the ramp's inner end
        centre = float(np.max(x)) - 2 * width if side == "low" else float(np.min(x)) + 2 * width
        low, high = linear_range(x, y, gain, centre, args.limit_pct / 100, width)
        # an input range is quoted at INP, an output swing at OUT
        scale = 1.0 if name.startswith("in") else gain
        level = float(np.mean(vref)) + scale * (low if side == "low" else high)
        lines.append(f"{name}_v = {level:.4g}")
        headroom = level if side == "low" else vdd - level
        lines.append(f"{name}_headroom_v = {headroom:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.levels",
        description="CMRR from a common-mode staircase, or the linear range from slow ramps, "
                    "from an ngspice wrdata file (wr_singlescale, wr_vecnames).")
    commands = parser.add_subparsers(dest="command", required=True)
    rejection = commands.add_parser("cmrr")
    rejection.add_argument("file")
    rejection.add_argument("--start", type=float, required=True, help="first level starts, s")
    rejection.add_argument("--period", type=float, required=True, help="length of a level, s")
    rejection.add_argument("--window", type=float, default=2e-6, help="averaged, s")
    rejection.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    rejection.add_argument("--curve", help="CSV of offset against common mode")
    ramps = commands.add_parser("range")
    ramps.add_argument("file")
    ramps.add_argument("--ramp", action="append", required=True, metavar="NAME,GAIN,START,END",
                       help="a slow ramp outward; NAME ends in _low or _high, "
                            "and one starting with in is quoted at INP, else at OUT")
    ramps.add_argument("--limit-pct", type=float, default=1.0)
    ramps.add_argument("--width", type=float, default=0.025, help="output span of a slope, V")
    ramps.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)

    try:
        lines = cmrr_command(args) if args.command == "cmrr" else range_command(args)
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.levels: {error}\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
