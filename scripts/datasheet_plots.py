#!/usr/bin/env python3
"""Draw the datasheet plots into doc/ from the last make characterize run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from amprail import MeasurementError, read_wrdata  # noqa: E402
from amprail.levels import read_gm_log  # noqa: E402
from amprail.response import pins_gain  # noqa: E402
from results_table import commit_line, spec_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def run_folder(spec, bench, corner):
    """The one folder of a bench at a corner, whatever the row's parameters added to its name."""
    folders = [path for path in (spec / bench).glob(f"{corner}*")
               if path.name == corner or path.name.startswith(corner + "_levels")]
    if len(folders) != 1:
        raise MeasurementError(f"{len(folders)} run folders of {bench} at {corner} in {spec}")
    return folders[0]


def read_csv(path):
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: garbled table")
    return {name: data[:, index] for index, name in enumerate(names)}


def new_figure(source):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    return figure, axes


def save(figure, axes, path):
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def gm_plot(spec, source, path):
    figure, axes = new_figure(source)
    for corner in CORNERS:
        log = run_folder(spec, "gm", corner) / "run.log"
        cm, gm = read_gm_log(log.read_text(errors="replace"))
        axes.plot(cm, 1e6 * gm, marker=".", color=COLOURS[corner], label=corner)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("total input gm (uS)")
    axes.set_title("Input gm against common mode")
    axes.legend()
    save(figure, axes, path)


def closedloop_plot(spec, source, path):
    figure, axes = new_figure(source)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner in CORNERS:
        folder = run_folder(spec, "response", corner)
        for case, label in (("g1_mid", "gain 1"), ("g2", "gain 2"), ("g4", "gain 4"),
                            ("g8", "gain 8")):
            vectors = read_wrdata(folder / f"closedloop_{case}.dat")
            f = vectors["frequency"]
            gain = 20 * np.log10(np.abs(pins_gain(vectors, case)))
            axes.semilogx(f, gain, styles[corner], color=f"C{'1248'.index(label[-1])}",
                          label=label if corner == "tt" else None, linewidth=1)
    axes.set_ylim(-20, 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("closed-loop gain (dB)")
    axes.set_title("Closed-loop response, tt solid, ss_cold dashed, ff_hot dotted")
    axes.legend(loc="lower left")
    save(figure, axes, path)


def noise_plot(spec, source, path):
    figure, axes = new_figure(source)
    for corner in CORNERS:
        table = read_csv(run_folder(spec, "noise_density", corner) / "noise_density.csv")
        axes.loglog(table["frequency_hz"], table["density_nv"], color=COLOURS[corner],
                    label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.set_title("Input-referred noise at gain 8")
    axes.legend()
    save(figure, axes, path)


def psrr_plot(spec, source, path):
    figure, axes = new_figure(source)
    for corner in CORNERS:
        table = read_csv(run_folder(spec, "response", corner) / "psrr.csv")
        axes.semilogx(table["frequency_hz"], table["g1_mid"], color=COLOURS[corner],
                      label=f"gain 1, {corner}")
        axes.semilogx(table["frequency_hz"], table["g8"], "--", color=COLOURS[corner],
                      label=f"gain 8, {corner}")
    axes.set_xlim(10, 10e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR from VDD, input-referred (dB)")
    axes.set_title("Supply rejection, mid-supply common mode")
    axes.legend(fontsize=7)
    save(figure, axes, path)


def step_plot(spec, source, path):
    figure, axes = new_figure(source)
    vectors = read_wrdata(run_folder(spec, "step", "tt") / "step.dat")
    t = vectors["time"]
    for edge, label in ((40e-6, "gain 1"), (120e-6, "gain 8")):
        window = (t >= edge - 1e-6) & (t <= edge + 8e-6)
        axes.plot(1e6 * (t[window] - edge), vectors["v(out)"][window], label=label)
    axes.set_xlabel("time from the input edge (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("Full-scale rising step at tt, 10 kOhm and 10 pF")
    axes.legend()
    save(figure, axes, path)


PLOTS = {"datasheet_gm.png": gm_plot, "datasheet_closedloop.png": closedloop_plot,
         "datasheet_noise.png": noise_plot, "datasheet_psrr.png": psrr_plot,
         "datasheet_step.png": step_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/datasheet", help="folder of the run")
    parser.add_argument("--output", default="doc", help="folder for the PNGs")
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd()
    spec = pathlib.Path(args.run) / "spec"
    table_path = spec / "table.md"
    if not table_path.is_file():
        parser.exit(1, f"datasheet_plots: no {table_path}, run make characterize\n")
    _, stamp = spec_table(table_path, table_path, root, "datasheet_plots",
                          "run make characterize again")
    source = f"{args.command}, {stamp:%Y-%m-%d %H:%M} UTC, {commit_line(root)}"

    failed = []
    for name, draw in PLOTS.items():
        try:
            draw(spec, source, pathlib.Path(args.output) / name)
        except (MeasurementError, OSError, KeyError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        parser.exit(1, "datasheet_plots: " + "\n".join(failed) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
