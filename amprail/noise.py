"""Input-referred noise and its largest contributors from an ngspice .noise run."""

import argparse
import sys

import numpy as np

from amprail import MeasurementError, bench_file


def read_ascii_raw(path):
    """Vectors of a one-plot ngspice rawfile written with filetype=ascii."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise MeasurementError(f"{path}: complex plot, expected the noise densities")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasurementError(f"{path}: no Values section after {count} variables")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
    if len(numbers) != count * points:
        raise MeasurementError(
            f"{path}: {len(numbers)} values where {count} variables x {points} points were declared")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: nan or inf in the data")
    return {name: table[:, column] for column, name in enumerate(names)}


PARTIAL_SUFFIXES = ("_1overf", "_thermal")


def device_densities(vectors):
    """Output noise density of each device, its partial sources left out.

    MOSFETs come as onoise.m.PATH with partials onoise.m.PATH.SOURCE. Kit
    resistors are subcircuits whose pieces come as onoise_r.PATH.x0.PIECE,
    with partials ending in _1overf and _thermal, so the pieces of one
    instance are added in power.
    """
    power = {}
    for name, values in vectors.items():
        if name == "onoise_spectrum":
            continue
        if name.startswith("onoise."):
            parent = name.rsplit(".", 1)[0]
            if parent in vectors and parent != "onoise":
                continue
            device = name[len("onoise."):]
        elif name.startswith("onoise_"):
            if name.endswith(PARTIAL_SUFFIXES):
                continue
            device = name[len("onoise_"):]
            if ".x0." in device:
                device = device.split(".x0.")[0]
        else:
            continue
        power[device] = power.get(device, 0.0) + np.asarray(values) ** 2
    return {device: np.sqrt(total) for device, total in power.items()}


def contributors(vectors, frequency, count=5):
    """Input-referred noise at one frequency and the largest device contributions."""
    scale = vectors.get("frequency")
    if scale is None:
        raise MeasurementError("no frequency vector")
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasurementError(f"no {name} vector")
    matches = np.flatnonzero(np.isclose(scale, frequency, rtol=1e-6))
    if matches.size != 1:
        raise MeasurementError(f"{frequency:g} Hz is not a point of the sweep")
    point = matches[0]

    input_density = vectors["inoise_spectrum"][point]
    output_density = vectors["onoise_spectrum"][point]
    if not (input_density > 0 and output_density > 0):
        raise MeasurementError("noise density is not positive")
    gain = output_density / input_density

    devices = device_densities(vectors)
    if not devices:
        raise MeasurementError("no per-device noise vectors (run .noise with a summary point)")
    referred = sorted(((values[point] / gain, name) for name, values in devices.items()),
                      reverse=True)
    return input_density, referred[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.noise",
        description="Input-referred noise and largest contributors from an ascii noise rawfile.")
    parser.add_argument("file", nargs="?",
                        help="rawfile (default: $SIGNOFF_DIR/noise.raw)")
    parser.add_argument("--frequency", type=float, required=True, help="spot frequency in Hz")
    parser.add_argument("--name", default="en_nv", help="name printed for the density in nV/rtHz")
    parser.add_argument("--count", type=int, default=5, help="contributors listed")
    args = parser.parse_args(argv)

    try:
        path = bench_file(args.file, "noise.raw")
        density, largest = contributors(read_ascii_raw(path), args.frequency, args.count)
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.noise: {error}\n")

    print(f"{args.name} = {density * 1e9:.4g}")
    for rank, (value, device) in enumerate(largest, start=1):
        share = 100 * (value / density) ** 2
        print(f"contributor {rank}: {device}, {value * 1e9:.3g} nV/rtHz, {share:.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
