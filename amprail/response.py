"""Closed-loop response, supply rejection and noise density from .ac and .noise runs."""

import argparse
import sys

import numpy as np

from amprail import MeasurementError, column, read_wrdata
from amprail.model_fit import bandwidth_3db
from amprail.noise import read_ascii_raw
from amprail.worst import worst

# the lowest point counts as the low-frequency gain only where the
# response is flat to this slope in log |H| over log f
FLAT_SLOPE = 0.01


def _sweep(f, H):
    f = np.asarray(f, dtype=float)
    H = np.asarray(H)
    if f.ndim != 1 or f.shape != H.shape or f.size < 3:
        raise MeasurementError("frequency and response must be equal one-dimensional sweeps")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(H))):
        raise MeasurementError("nan or inf in the sweep")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    return f, np.abs(H)


def at_frequency(f, values, frequency):
    """Value at one frequency, interpolated in log f."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz is outside the sweep")
    return float(np.interp(np.log(frequency), np.log(f), np.asarray(values, dtype=float)))


def bandwidth(f, H):
    """Low-frequency gain, -3 dB frequency and peaking in dB of a closed-loop response."""
    f, magnitude = _sweep(f, H)
    slope = np.log(magnitude[1] / magnitude[0]) / np.log(f[1] / f[0])
    if abs(slope) > FLAT_SLOPE:
        raise MeasurementError(f"response is not flat at {f[0]:.3g} Hz, start the sweep lower")
    low = magnitude[0]
    corner = bandwidth_3db(f, magnitude)
    peaking = float(20 * np.log10(np.max(magnitude) / low))
    return float(low), corner, peaking


def pins_gain(vectors, path):
    """(v(out) - v(vref))/(v(inp) - v(vref)), the gain at the pins."""
    out = column(vectors, "v(out)", path)
    vref = column(vectors, "v(vref)", path)
    inp = column(vectors, "v(inp)", path)
    if not np.iscomplexobj(out):
        raise MeasurementError(f"{path}: v(out) is real, an .ac vector has two columns")
    across = inp - vref
    if np.any(across == 0):
        raise MeasurementError(f"{path}: no signal across the inputs at some frequency")
    return (out - vref) / across


def rejection_db(gain, supply_gain):
    """Supply rejection referred to the input: closed-loop gain over the gain from VDD, in dB."""
    gain = np.abs(np.asarray(gain))
    supply_gain = np.abs(np.asarray(supply_gain))
    if gain.shape != supply_gain.shape:
        raise MeasurementError("signal and supply sweeps differ in length")
    if np.any(supply_gain == 0):
        raise MeasurementError("no output from the supply at some frequency")
    return 20 * np.log10(gain / supply_gain)


def integrated(f, density, low, high):
    """RMS of a density over [low, high], with the points of the sweep between them."""
    f = np.asarray(f, dtype=float)
    if not f[0] <= low < high <= f[-1]:
        raise MeasurementError(f"{low:g} to {high:g} Hz is outside the sweep")
    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    power = np.exp(np.interp(np.log(points), np.log(f), np.log(np.asarray(density) ** 2)))
    return float(np.sqrt(np.trapezoid(power, points)))


def _same_sweep(first, second, paths):
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-6, atol=0):
        raise MeasurementError(f"{paths[0]} and {paths[1]} are not the same sweep")


def closedloop_command(args):
    lines, peaks, corners, labels = [], [], [], []
    for text in args.case:
        name, _, path = text.partition("=")
        if not name or not path:
            raise MeasurementError(f"case {text!r} is not NAME=FILE")
        vectors = read_wrdata(path)
        f = vectors[next(iter(vectors))]
        low, corner, peaking = bandwidth(f, pins_gain(vectors, path))
        lines.append(f"gain_{name} = {low:.5g}")
        lines.append(f"f3db_{name}_khz = {corner / 1e3:.5g}")
        lines.append(f"peaking_{name}_db = {peaking:.3f}")
        peaks.append(peaking)
        corners.append(corner)
        labels.append(name)
    peak, peak_at = worst(peaks, labels, kind="max")
    narrowest, narrowest_at = worst(corners, labels, kind="min")
    lines.append(f"peaking_max_db = {peak:.3f}")
    lines.append(f"largest peaking at {peak_at}, narrowest bandwidth at {narrowest_at}")
    return lines


def psrr_command(args):
    lines, at_1k, at_10k, band, labels = [], [], [], [], []
    curves = []
    for text in args.case:
        try:
            name, signal_path, supply_path = text.replace("=", ",", 1).split(",")
        except ValueError:
            raise MeasurementError(f"case {text!r} is not NAME=SIGNAL,SUPPLY") from None
        signal = read_wrdata(signal_path)
        supply = read_wrdata(supply_path)
        f = signal[next(iter(signal))]
        _same_sweep(f, supply[next(iter(supply))], (signal_path, supply_path))
        rejection = rejection_db(pins_gain(signal, signal_path),
                                 column(supply, "v(out)", supply_path))
        in_band = (f >= 10) & (f <= 10e3)
        if not in_band.any():
            raise MeasurementError(f"{signal_path}: no point between 10 Hz and 10 kHz")
        values = (at_frequency(f, rejection, 1e3), at_frequency(f, rejection, 10e3),
                  float(np.min(rejection[in_band])))
        lines.append(f"psrr_{name}_1k_db = {values[0]:.4g}")
        lines.append(f"psrr_{name}_10k_db = {values[1]:.4g}")
        at_1k.append(values[0])
        at_10k.append(values[1])
        band.append(values[2])
        labels.append(name)
        curves.append((name, f, rejection))
    for label, values in (("1k", at_1k), ("10k", at_10k), ("band_min", band)):
        value, where = worst(values, labels, kind="min")
        lines.append(f"psrr_{label}_db = {value:.4g}")
        lines.append(f"lowest psrr_{label} at {where}")
    if args.curve:
        f = curves[0][1]
        for name, other, _ in curves[1:]:
            _same_sweep(f, other, (curves[0][0], name))
        np.savetxt(args.curve, np.column_stack([f] + [c[2] for c in curves]), fmt="%.6g",
                   delimiter=",", header=",".join(["frequency_hz"] + [c[0] for c in curves]),
                   comments="")
    return lines


def noise_command(args):
    vectors = read_ascii_raw(args.noise)
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise MeasurementError(f"{args.noise}: no {name} vector")
    f = vectors["frequency"]
    signal = read_wrdata(args.gain)
    _same_sweep(f, signal[next(iter(signal))], (args.noise, args.gain))
    gain = np.abs(pins_gain(signal, args.gain))
    density = vectors["onoise_spectrum"] / gain
    if np.any(density <= 0):
        raise MeasurementError("noise density is not positive")
    lines = [f"en_{label}_nv = {1e9 * at_frequency(f, density, frequency):.4g}"
             for label, frequency in (("10", 10), ("100", 100), ("1k", 1e3), ("10k", 10e3),
                                      ("100k", 100e3))]
    lines.append(f"en_rms_10_10k_uv = {1e6 * integrated(f, density, 10, 10e3):.4g}")
    if args.curve:
        np.savetxt(args.curve, np.column_stack([f, 1e9 * density]), fmt="%.6g",
                   delimiter=",", header="frequency_hz,density_nv", comments="")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.response",
        description="Closed-loop bandwidth and peaking, supply rejection, or input noise density, "
                    "from ngspice wrdata files (wr_singlescale, wr_vecnames) and noise rawfiles.")
    commands = parser.add_subparsers(dest="command", required=True)
    closed = commands.add_parser("closedloop")
    closed.add_argument("case", nargs="+", metavar="NAME=FILE")
    supply = commands.add_parser("psrr")
    supply.add_argument("case", nargs="+", metavar="NAME=SIGNAL,SUPPLY")
    supply.add_argument("--curve", help="CSV of the rejection against frequency")
    noise = commands.add_parser("noise")
    noise.add_argument("noise", help="ascii rawfile of the .noise sweep")
    noise.add_argument("gain", help="wrdata file of an .ac sweep at the same frequencies")
    noise.add_argument("--curve", help="CSV of the input density against frequency")
    args = parser.parse_args(argv)

    handlers = {"closedloop": closedloop_command, "psrr": psrr_command, "noise": noise_command}
    try:
        lines = handlers[args.command](args)
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.response: {error}\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
