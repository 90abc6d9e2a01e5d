#!/usr/bin/env python3
"""Draw the test-pin trace of the test_mode bench at each corner from a sign-off run."""

import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from amprail import MeasurementError, read_wrdata  # noqa: E402
from datasheet_plots import COLOURS, CORNERS, new_figure, save  # noqa: E402
from results_table import commit_line, spec_table  # noqa: E402

# sweep windows of benches/test_mode.sp, in seconds
ROUTES = {"VSTEER (route 01)": (118e-6, 358e-6, "-"), "VTAIL (route 10)": (442e-6, 682e-6, "--")}


def sweep(path, start, stop):
    vectors = read_wrdata(path)
    names = list(vectors)
    if len(names) != 4:
        raise MeasurementError(f"{path}: expected time, v(inp), v(atest) and v(out), found {names}")
    time, inp, atest = (np.real(vectors[name]) for name in names[:3])
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError(f"{path}: fewer than 10 points from {start} to {stop} s")
    return inp[inside], atest[inside]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/amprailgain", help="folder of the sign-off run")
    parser.add_argument("-o", "--output", default="doc/datasheet_test_pin.png")
    args = parser.parse_args(argv)

    run = pathlib.Path(args.run)
    report = run / "report.json"
    if not report.is_file():
        parser.exit(1, f"test_pin_plot: no {report}, run signoff run first\n")
    verdict = json.loads(report.read_text()).get("verdict")
    _, stamp = spec_table(run / "spec" / "table.md", report, pathlib.Path.cwd(),
                          "test_pin_plot", "run signoff run again")
    source = (f"signoff run signoff/amprailgain.toml (SIGNOFF {verdict}), test_mode bench, "
              f"{stamp:%Y-%m-%d %H:%M} UTC, {commit_line(pathlib.Path.cwd())}")

    figure, axes = new_figure(source)
    for corner in CORNERS:
        path = run / "spec" / "test_mode" / corner / "test_mode.dat"
        for label, (start, stop, style) in ROUTES.items():
            inp, atest = sweep(path, start, stop)
            axes.plot(inp, atest, style, color=COLOURS[corner], label=f"{label}, {corner}")
    axes.set_xlabel("INP, test mode at gain 1 (V)")
    axes.set_ylabel("ATEST, 100 pF (V)")
    axes.set_title("Test pin over a common-mode sweep")
    axes.legend(fontsize=7)
    save(figure, axes, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
