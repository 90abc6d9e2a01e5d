"""Total harmonic distortion of a sine from an ngspice transient."""

import argparse
import sys

import numpy as np

from amprail import MeasurementError, bench_file, column, read_wrdata


def _thinned(time, signal):
    # Cubic interpolation through two points very close together turns their
    # small simulator errors into a large slope, so we keep a point only a
    # tenth of the typical step or more after the last one kept.
    gap = 0.1 * np.median(np.diff(time))
    keep = np.zeros(time.size, dtype=bool)
    last = -np.inf
    for index, moment in enumerate(time):
        if moment - last >= gap:
            keep[index] = True
            last = moment
    return time[keep], signal[keep]


def _cubic(time, signal, grid):
    """Lagrange interpolation through the four points around each grid time."""
    first = np.searchsorted(time, grid, side="right") - 2
    first = np.clip(first, 0, time.size - 4)
    nodes = first[:, None] + np.arange(4)
    x, y = time[nodes], signal[nodes]
    result = np.zeros(grid.size)
    for j in range(4):
        weight = np.ones(grid.size)
        for m in range(4):
            if m != j:
                weight *= (grid - x[:, m]) / (x[:, j] - x[:, m])
        result += weight * y[:, j]
    return result


def thd(time, signal, f0, periods=2, harmonics=10, reference=None):
    """Return (thd_db, vpp) over the last whole periods of f0.

    thd_db is 10*log10 of the power in harmonics 2 to `harmonics` over the
    power of the fundamental, and vpp is the fundamental's peak-to-peak
    amplitude.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if reference is not None:
        signal = signal - np.asarray(reference, dtype=float)

    # arguments
    if f0 <= 0 or not np.isfinite(f0):
        raise MeasurementError(f"f0 must be positive, not {f0}")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods}")
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasurementError(f"harmonics must be a whole number of at least 2, not {harmonics}")
    periods = int(periods)
    harmonics = int(harmonics)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("nan or inf in the record")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backwards in the record")

    time, signal = _thinned(time, signal)

    # window of whole periods
    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        covered = (time[-1] - time[0]) * f0
        raise MeasurementError(f"record covers {covered:.3g} periods, fewer than {periods}")
    # Four simulator points per period of the highest harmonic is the least
    # we accept, since the interpolated grid cannot add what the step missed.
    inside = np.count_nonzero(time >= start)
    if inside < 4 * harmonics * periods:
        raise MeasurementError(
            f"{inside} time points in the last {periods} periods, too few for {harmonics} harmonics")

    # The simulator's points are uneven, so they are resampled onto an even
    # grid of whole periods. Linear interpolation put the floor near -103 dB
    # at the bench's 0.5 us step, and cubic interpolation puts it well below
    # -140 dB.
    count = max(inside, 8 * harmonics * periods)
    grid = start + span * np.arange(count) / count
    uniform = _cubic(time, signal, grid)
    uniform -= uniform.mean()

    # spectrum, rectangular window over whole periods
    spectrum = np.abs(np.fft.rfft(uniform)) / count
    fundamental = spectrum[periods]
    if fundamental < 0.01 * spectrum[1:].max():
        raise MeasurementError("fundamental below 1 % of the largest bin, the output looks dead")
    harmonic_power = np.sum(spectrum[periods * np.arange(2, harmonics + 1)] ** 2)
    if harmonic_power == 0:
        raise MeasurementError("no harmonic power at all, THD cannot be expressed in dB")

    thd_db = 10 * np.log10(harmonic_power / fundamental ** 2)
    vpp = 4 * fundamental
    return float(thd_db), float(vpp)


def measure_file(path, f0, periods=2, harmonics=10, signal="v(out)", reference=None):
    vectors = read_wrdata(path)
    scale = next(iter(vectors))
    if scale != "time":
        raise MeasurementError(f"{path}: first column is {scale}, not time")
    reference_data = None if reference is None else column(vectors, reference, path)
    return thd(vectors["time"], column(vectors, signal, path), f0, periods, harmonics,
               reference_data)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m amprail.thd",
        description="THD of a sine from an ngspice wrdata file (wr_singlescale, wr_vecnames).")
    parser.add_argument("file", nargs="?",
                        help="wrdata file, default $SIGNOFF_DIR/thd.dat")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=2,
                        help="whole periods at the end of the record to analyse")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    parser.add_argument("--signal", default="v(out)", help="column of the output")
    parser.add_argument("--reference", help="column subtracted from the output")
    args = parser.parse_args(argv)

    try:
        path = bench_file(args.file, "thd.dat")
        thd_db, vpp = measure_file(path, args.f0, args.periods, args.harmonics,
                                   args.signal, args.reference)
    except (MeasurementError, OSError) as error:
        parser.exit(1, f"amprail.thd: {error}\n")

    print(f"thd_db = {thd_db:.3f}")
    print(f"thd_vpp = {vpp:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
