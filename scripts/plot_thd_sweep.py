"""Plot of model/thd_sweep.csv: THD against frequency for each gain, one panel a corner."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV written by scripts/thd_sweep.py")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    with open(args.table) as handle:
        rows = [row for row in csv.DictReader(handle) if row["thd_db"]]
    if not rows:
        print(f"plot_thd_sweep: no THD values in {args.table}")
        return 1
    corners = list(dict.fromkeys(row["corner"] for row in rows))

    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.0),
                                sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for gain in dict.fromkeys(row["gain"] for row in rows):
            points = sorted((float(r["frequency_hz"]), float(r["thd_db"])) for r in rows
                            if r["corner"] == corner and r["gain"] == gain)
            axis.semilogx(*zip(*points), marker="o", markersize=3, label=f"gain {gain}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("frequency (Hz)", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("THD (dB), 1.3 Vpp at OUT (gains 1 to 8) or INP", fontsize=8)
    axes[0][-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
