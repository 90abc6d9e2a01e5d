"""Phase margin, unity-gain frequency and DC gain of a loop from .ac sweeps."""

import argparse
import sys

import numpy as np

from amprail import MeasurementError, column, read_wrdata
from amprail.worst import worst

# T is the return ratio of a negative-feedback loop (closed loop A/(1+T)), so
# it sits near 0 degrees at low frequency and a stable loop reaches |T| = 1
# with its phase in (-180, 0]. The phase margin is 180 + angle(T) there, with
# the phase unwrapped upward from the lowest frequency of the sweep. We refuse
# a sweep that starts outside (-135, 45] degrees. That still takes a loop
# with one integrator, and it stops a loop of the wrong sign from reading as
# a large margin.
START_PHASE_DEG = (-135.0, 45.0)


def _checked(f, T):
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or f.size < 2:
        raise MeasurementError("frequency and loop gain must be equal one-dimensional sweeps")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise MeasurementError("nan or inf in the sweep")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(T == 0):
        raise MeasurementError("loop gain is exactly zero at some frequency")
    return f, T


def _crossing(f, T):
    magnitude = np.abs(T)
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| starts below 1 ({magnitude[0]:.3g} at {f[0]:.3g} Hz)")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError(f"|T| never falls below 1 up to {f[-1]:.3g} Hz")
    k = below[0]

    # log-log between the two points around the crossing
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    fraction = y0 / (y0 - y1)
    return float(np.exp(x0 + fraction * (x1 - x0))), k, fraction


def unity_crossing(f, T):
    """Frequency where |T| first falls through 1."""
    f, T = _checked(f, T)
    return _crossing(f, T)[0]


def phase_margin(f, T):
    """180 + unwrapped angle(T) in degrees at the first unity crossing."""
    f, T = _checked(f, T)
    _, k, fraction = _crossing(f, T)

    phase = np.degrees(np.unwrap(np.angle(T)))
    low, high = START_PHASE_DEG
    if not low < phase[0] <= high:
        raise MeasurementError(
            f"loop gain starts at {phase[0]:.1f} degrees, outside ({low:g}, {high:g}]. "
            "T must be the return ratio of a negative-feedback loop, check its sign "
            "or start the sweep lower")

    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180.0 + crossing_phase)


def loop_gain(vectors, gain=None, returned=None, injected=None, path="data"):
    """Frequency and T from wrdata vectors.

    Either `gain` names a complex vector that already holds T, or T is
    -returned/injected for a loop broken at one point, where `injected` is
    the test signal driven into the break and `returned` is what comes back
    around the loop.
    """
    scale = next(iter(vectors))
    if scale != "frequency":
        raise MeasurementError(f"{path}: first column is {scale}, not frequency")
    if gain is not None and (returned is not None or injected is not None):
        raise MeasurementError("give either gain, or returned and injected, not both")
    if gain is None and (returned is None or injected is None):
        raise MeasurementError("give gain, or both returned and injected")

    if gain is not None:
        T = column(vectors, gain, path)
    else:
        injected_data = column(vectors, injected, path)
        if np.any(injected_data == 0):
            raise MeasurementError(f"{path}: {injected} is zero at some frequency")
        T = -column(vectors, returned, path) / injected_data
    if not np.iscomplexobj(T):
        raise MeasurementError(f"{path}: loop gain is real, an .ac vector has two columns")
    return vectors[scale], T


def measure_file(path, gain=None, returned=None, injected=None):
    f, T = loop_gain(read_wrdata(path), gain, returned, injected, path)
    return phase_margin(f, T), unity_crossing(f, T)


# A flat start is a slope below this in log |T| over log f. A single pole
# reads that below a seventh of its frequency, where |T| is within 1 % of DC.
FLAT_SLOPE = 0.02


def dc_gain(f, T):
    """|T| at the lowest frequency, which must be on the flat part of the sweep."""
    f, T = _checked(f, T)
    magnitude = np.abs(T)
    slope = np.log(magnitude[1] / magnitude[0]) / np.log(f[1] / f[0])
    if abs(slope) > FLAT_SLOPE:
        raise MeasurementError(
            f"|T| is not flat at {f[0]:.3g} Hz (slope {slope:.3g}), start the sweep lower")
    return float(magnitude[0])


def middlebrook(voltage_ratio, current_ratio):
    """T = (Tv Ti - 1)/(Tv + Ti + 2) from the two injections at one break.

    Tv = -v(return)/v(forward) with a series voltage source in the break, and
    Ti = -i(return)/i(forward) with a shunt current source at the same point,
    both currents counted in the direction of the loop. Unlike Tv alone, the
    result holds whatever the impedances on either side of the break.
    """
    Tv = np.asarray(voltage_ratio, dtype=complex)
    Ti = np.asarray(current_ratio, dtype=complex)
    if Tv.shape != Ti.shape:
        raise MeasurementError("voltage and current injections have different lengths")
    denominator = Tv + Ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero at some frequency")
    return (Tv * Ti - 1) / denominator


def double_loop_gain(voltage_vectors, current_vectors, returned, injected,
                     current_returned, current_injected, paths=("voltage", "current")):
    """Frequency and T from the wrdata vectors of a voltage and a current injection."""
    f, Tv = loop_gain(voltage_vectors, None, returned, injected, paths[0])
    current_f, Ti = loop_gain(current_vectors, None, current_returned, current_injected, paths[1])
    if f.shape != current_f.shape or not np.allclose(f, current_f, rtol=1e-6, atol=0):
        raise MeasurementError(f"{paths[0]} and {paths[1]} are not the same sweep")
    return f, middlebrook(Tv, Ti)


def measure_pair(voltage_path, current_path, returned, injected,
                 current_returned, current_injected):
    """Phase margin, unity-gain frequency and DC gain by double injection."""
    f, T = double_loop_gain(read_wrdata(voltage_path), read_wrdata(current_path),
                            returned, injected, current_returned, current_injected,
                            (voltage_path, current_path))
    return phase_margin(f, T), unity_crossing(f, T), dc_gain(f, T)


UGF_UNITS = {"_hz": 1.0, "_khz": 1e3, "_mhz": 1e6}


def _ugf_scale(name):
    for suffix, scale in UGF_UNITS.items():
        if name.endswith(suffix):
            return scale
    raise MeasurementError(f"unity-gain name {name} must end in _hz, _khz or _mhz")


def _check_arguments(args):
    if args.dc_name is not None and not args.dc_name.endswith("_db"):
        raise MeasurementError(f"DC gain name {args.dc_name} must end in _db")
    if args.points is not None and len(args.files) != args.points:
        raise MeasurementError(f"{len(args.files)} files where the bench writes {args.points}")
    if args.current_files is None:
        if args.current_returned is not None or args.current_injected is not None:
            raise MeasurementError("current-returned and current-injected need current-files")
        return
    if args.gain is not None:
        raise MeasurementError("double injection takes returned and injected, not gain")
    if None in (args.returned, args.injected, args.current_returned, args.current_injected):
        raise MeasurementError("double injection needs returned, injected, "
                               "current-returned and current-injected")
    if len(args.current_files) != len(args.files):
        raise MeasurementError(f"{len(args.files)} voltage injections against "
                               f"{len(args.current_files)} current injections")


def _sweep(args, index):
    path = args.files[index]
    if args.current_files is None:
        f, T = loop_gain(read_wrdata(path), args.gain, args.returned, args.injected, path)
        return f, T, path
    current_path = args.current_files[index]
    f, T = double_loop_gain(read_wrdata(path), read_wrdata(current_path),
                            args.returned, args.injected,
                            args.current_returned, args.current_injected,
                            (path, current_path))
    return f, T, f"{path} with {current_path}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.loop",
        description="Phase margin, unity-gain frequency and DC gain from ngspice .ac wrdata files "
                    "(wr_singlescale, wr_vecnames). With several files, prints the lowest of each.")
    parser.add_argument("files", nargs="+",
                        help="wrdata files of an .ac sweep, the voltage injections with --current-files")
    parser.add_argument("--gain", help="complex vector holding the return ratio T")
    parser.add_argument("--returned", help="vector coming back to the break, T = -returned/injected")
    parser.add_argument("--injected", help="vector driven into the break")
    parser.add_argument("--current-files", nargs="+", metavar="FILE",
                        help="current injections at the same break, one for each file and in "
                             "the same order, for Middlebrook's double injection")
    parser.add_argument("--current-returned",
                        help="current coming back to the break in the current injection")
    parser.add_argument("--current-injected",
                        help="current going on into the loop in the current injection")
    parser.add_argument("--points", type=int,
                        help="number of sweeps the bench writes, fewer or more files fail")
    parser.add_argument("--pm-name", default="pm_deg", help="name printed for the phase margin")
    parser.add_argument("--ugf-name", default="ugf_hz",
                        help="name printed for the unity-gain frequency, its suffix sets the unit")
    parser.add_argument("--dc-name",
                        help="name printed for the lowest |T| at the first frequency, ending in _db")
    args = parser.parse_args(argv)

    try:
        ugf_scale = _ugf_scale(args.ugf_name)
        _check_arguments(args)
        margins, crossings, gains = [], [], []
        for index in range(len(args.files)):
            f, T, label = _sweep(args, index)
            margin, crossing = phase_margin(f, T), unity_crossing(f, T)
            report = f"{label}: phase margin {margin:.2f} deg, unity gain at {crossing:.4g} Hz"
            if args.dc_name is not None:
                gain = dc_gain(f, T)
                report += f", DC gain {gain:.4g} ({20 * np.log10(gain):.2f} dB)"
                gains.append(gain)
            print(report, file=sys.stderr)
            margins.append(margin)
            crossings.append(crossing)
        margin, _ = worst(margins, args.files, kind="min")
        crossing, _ = worst(crossings, args.files, kind="min")
        if args.dc_name is not None:
            gain, _ = worst(gains, args.files, kind="min")
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.loop: {error}\n")

    print(f"{args.pm_name} = {margin:.3f}")
    print(f"{args.ugf_name} = {crossing / ugf_scale:.6g}")
    if args.dc_name is not None:
        print(f"{args.dc_name} = {20 * np.log10(gain):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
