"""Saturation margins, loop residual and tail monitors from a sweep of common mode and output level."""

import argparse
import math
import sys

from amprail import MeasurementError, bench_file

# A device is off at a point when it carries under this share of its largest
# current over the sweep.
OFF_SHARE = 0.02

# drains of the replica and reference pairs, by the comparison node they feed
REPLICA_N = ("xmrn2", "xmrn1")
REFERENCE_N = ("xmrr1", "xmrr2")
REPLICA_P = ("xmrp1", "xmrp2")
REFERENCE_P = ("xmrq1", "xmrq2")
MONITORS = {"n": ("xmmn", ("xmn1", "xmn2")), "p": ("xmmp", ("xmp1", "xmp2"))}
MONITOR_SCALE = 4.0

HEADER = ["cm", "out", "cell", "device", "vds", "vdsat", "id"]
CORE_CELLS = ("input_stage", "gm_loop")
OUTPUT_CELLS = ("output_stage", "bias")


def read_margins(path):
    """Points of the sweep as {(cm, out): {device: (vds, vdsat, id)}}, devices named cell.device."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise MeasurementError(f"{path}: no header line '{' '.join(HEADER)}'")
    points = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            cm, out, vds, vdsat, current = (float(fields[i]) for i in (0, 1, 4, 5, 6))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in (cm, out, vds, vdsat, current)):
            raise MeasurementError(f"{path}:{number}: nan or inf")
        name = f"{fields[2]}.{fields[3]}"
        point = points.setdefault((cm, out), {})
        if name in point:
            raise MeasurementError(f"{path}:{number}: {name} twice at CM {cm:g} V, OUT {out:g} V")
        point[name] = (vds, vdsat, abs(current))
    if len(follower(points)) < 3:
        raise MeasurementError(f"{path}: {len(follower(points))} follower points, too few for a sweep")
    names = set(next(iter(points.values())))
    for (cm, out), point in points.items():
        if set(point) != names:
            raise MeasurementError(f"{path}: the devices at CM {cm:g} V, OUT {out:g} V differ from the first point")
    return points


def follower(points):
    """The points with OUT at the common mode, as {cm: point}."""
    return {cm: point for (cm, out), point in points.items() if out == cm}


def middle(levels):
    levels = sorted(set(levels))
    centre = (levels[0] + levels[-1]) / 2
    return min(levels, key=lambda level: abs(level - centre))


def worst_margin(points, low_tails=(), high_tails=(), low_drivers=(), high_drivers=(), cells=None):
    """(margin in V, device, cm, out) of the device nearest to leaving saturation.

    Devices that are off at a point are left out there. The tails of the N
    pair (low_tails) turn off below mid-supply and those of the P pair
    (high_tails) above it, so each set is left out on its own half of the
    common mode only. The output device that drives OUT to the low rail
    (low_drivers) is in triode there by design, and so is the one that drives
    it to the high rail (high_drivers), so each is left out on its own half
    of the output range. cells, where given, names the cells judged.
    """
    cm_centre = middle(cm for cm, _ in points)
    out_centre = middle(out for _, out in points)
    largest = {}
    for point in points.values():
        for name, (_, _, current) in point.items():
            largest[name] = max(largest.get(name, 0.0), current)
    devices = {name.split(".")[-1] for name in largest}
    unknown = (set(low_tails) | set(high_tails) | set(low_drivers) | set(high_drivers)) - devices
    if unknown:
        raise MeasurementError(f"no such tail or driver devices: {', '.join(sorted(unknown))}")
    present = {name.split(".")[0] for name in largest}
    if cells is not None and not set(cells) <= present:
        raise MeasurementError(f"no devices of {', '.join(sorted(set(cells) - present))} in the sweep")

    worst = None
    for (cm, out), point in sorted(points.items()):
        for name, (vds, vdsat, current) in point.items():
            cell, device = name.split(".")
            if cells is not None and cell not in cells:
                continue
            if current < OFF_SHARE * largest[name]:
                continue
            if device in low_tails and cm < cm_centre or device in high_tails and cm > cm_centre:
                continue
            if device in low_drivers and out < out_centre or device in high_drivers and out > out_centre:
                continue
            margin = vds - vdsat
            if worst is None or margin < worst[0]:
                worst = (margin, name, cm, out)
    if worst is None:
        raise MeasurementError("every device is off at every point")
    return worst


def _current(point, cell, device):
    name = f"{cell}.{device}"
    if name not in point:
        raise MeasurementError(f"no device {name} in the sweep")
    return point[name][2]


def _difference(point, pair):
    return _current(point, "gm_loop", pair[0]) - _current(point, "gm_loop", pair[1])


def residual(point):
    """Imbalance of the comparison in percent of the references' output."""
    references = _difference(point, REFERENCE_N) + _difference(point, REFERENCE_P)
    replicas = _difference(point, REPLICA_N) + _difference(point, REPLICA_P)
    if references <= 0:
        raise MeasurementError("the references give no output current")
    return 100 * (references - replicas) / references


def monitor_deviation(points):
    """(deviation in percent, side, cm): scaled monitor current against its pair's.

    Only points where the pair carries half its mid-supply current or more
    are counted, since a pair that is turning off carries no gm to track.
    """
    mid = points[middle(points)]
    worst = None
    for side, (monitor, pair) in MONITORS.items():
        nominal = sum(_current(mid, "input_stage", device) for device in pair)
        if nominal <= 0:
            raise MeasurementError(f"the {side} pair carries no current at mid-supply")
        for cm, point in sorted(points.items()):
            tail = sum(_current(point, "input_stage", device) for device in pair)
            if tail < 0.5 * nominal:
                continue
            deviation = 100 * abs(MONITOR_SCALE * _current(point, "gm_loop", monitor) / tail - 1)
            if worst is None or deviation > worst[0]:
                worst = (deviation, side, cm)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.margin",
        description="Worst saturation margins, loop residual and monitor tracking from margins.dat.")
    parser.add_argument("file", nargs="?", help="sweep file, default $SIGNOFF_DIR/margins.dat")
    parser.add_argument("--low-tails", default="",
                        help="tail devices of the N pair, which may leave saturation below mid-supply")
    parser.add_argument("--high-tails", default="",
                        help="tail devices of the P pair, which may leave saturation above mid-supply")
    parser.add_argument("--low-drivers", default="",
                        help="output devices that drive OUT to the low rail, in triode there")
    parser.add_argument("--high-drivers", default="",
                        help="output devices that drive OUT to the high rail, in triode there")
    args = parser.parse_args(argv)

    def names(text):
        return tuple(name for name in text.split(",") if name)

    try:
        path = bench_file(args.file, "margins.dat")
        points = read_margins(path)
        tails = {"low_tails": names(args.low_tails), "high_tails": names(args.high_tails),
                 "low_drivers": names(args.low_drivers), "high_drivers": names(args.high_drivers)}
        core = worst_margin(points, cells=CORE_CELLS, **tails)
        output = worst_margin(points, cells=OUTPUT_CELLS, **tails)
        sweep = follower(points)
        residuals = [(abs(residual(point)), level) for level, point in sorted(sweep.items())]
        worst_residual = max(residuals)
        monitor = monitor_deviation(sweep)
        if monitor is None:
            raise MeasurementError("no point where a pair carries its current")
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.margin: {error}\n")

    for label, (margin, device, cm, out) in (("core", core), ("output stage and bias", output)):
        print(f"smallest margin of the {label} {1e3 * margin:.1f} mV in {device} "
              f"at CM = {cm:g} V, OUT = {out:g} V")
    print(f"largest residual {worst_residual[0]:.3f} % at CM = {worst_residual[1]:g} V")
    print(f"worst monitor {monitor[0]:.3f} % on the {monitor[1]} side at CM = {monitor[2]:g} V")
    print(f"min_mv = {1e3 * core[0]:.2f}")
    print(f"out_min_mv = {1e3 * output[0]:.2f}")
    print(f"residual_max_pct = {worst_residual[0]:.4f}")
    print(f"monitor_dev_pct = {monitor[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
