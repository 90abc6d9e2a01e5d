#!/usr/bin/env python3
"""Write datasheet/results.md from the last make characterize run."""

import argparse
import csv
import pathlib
import re
import sys

from results_table import commit_line, spec_table

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
FAILURE = re.compile(r"^(FAIL\b|Error|ERROR|error:|amprail\.[a-z]+: )")

INTRO = """# Datasheet figures

These are the figures of the whole amplifier that no row of the specification gives, simulated at the three sign-off corners. In every bench the core is simulated as extracted from its layout and the other blocks from their schematics, and the amplifier drives 10 kOhm to VREF and 10 pF, with INP fed through 1 kOhm and VREF from VDD/2 through 100 Ohm. The transient benches ramp VDD with RSTN held low and release it after the ramp. The AC and noise benches hold RSTN low instead, which leaves the logic in the state it has after a release with the serial port idle.

| Bench | Deck | Conditions |
|---|---|---|
| gm | benches/gm.sp | total input gm over common mode, ATEST at VSS, levels at most 50 mV apart |
| cmrr | benches/datasheet/cmrr.sp | gain 1, INP and VREF together from 0.1 V to VDD-0.1 V in steps of at most 0.1 V |
| range | benches/datasheet/range.sp | gain 1 with INP ramped out to either rail, gain 8 with OUT asked past either rail, 10 mV/us at OUT |
| step | benches/datasheet/step.sp | OUT from 0.1 V to VDD-0.1 V and back at gains 1 and 8 |
| overload | benches/datasheet/overload.sp | OUT driven into either rail for 10 us at gain 8 (INP 0.3 V from VREF) and gain 1 (INP at VSS or VDD) |
| response | benches/datasheet/response.sp | gain 1 at 0.1 V, VDD/2 and VDD-0.1 V, gains 2, 4 and 8 at VDD/2, with AC on INP and then on VDD |
| noise_density | benches/datasheet/noise_density.sp | gain 8 at VDD/2, 10 Hz to 1 MHz, referred to the input by the gain at the pins |
| test_settle | benches/datasheet/test_settle.sp | gain 8 asked for, 100 pF on ATEST, each test route selected by one frame with ATEST at VSS and INP held at 0.1 V or at VDD-0.1 V |

CMRR is the span of common mode over the largest change of the offset (OUT - INP) across it, with VREF at the common mode so that no current flows in the load. PSRR is referred to the input, the closed-loop gain over the gain from VDD to OUT. The input range is the lowest and highest INP at gain 1, and the output swing the lowest and highest OUT at gain 8, between which the slope of OUT against INP over 25 mV of OUT stays within 1 % of the gain, the criterion of the function row. Settling is to 0.1 % of the step, and overload recovery is the time from the input's return until OUT stays within 1 % of the step back to its final value. Slew rate is read between 20 % and 80 % of the gain 1 step. The test pin's settling is the time from CSN rising at the end of the frame until ATEST stays within 5 mV of its value at the end of the run, 128 us later.

The Netlist and Status columns are the sign-off command's wording, which reads "schematic" whenever any block of a deck comes from its schematic. The core is the extracted one in every run here.
"""


def per_corner(values_path):
    """Values of each row at each corner, with the netlist that gave them."""
    rows = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise SystemExit(f"datasheet_table: {values_path} lacks {', '.join(sorted(missing))}")
        for record in reader:
            corner = record["where"].split()[0] if record["where"] else ""
            rows.setdefault(record["row"], {})[corner] = (record["value"], record["unit"],
                                                          record["netlist"])
    return rows


def run_logs(spec):
    """Figures and failure lines printed by every run and its script, by bench and corner."""
    figures, failures = {}, []
    logs = sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/post.log"))
    for log in logs:
        bench, folder = log.parent.parent.name, log.parent.name
        # a row's parameters follow the corner in the folder name (tt_levels_1_step_0.05)
        corner = max((name for name in CORNERS if folder == name or folder.startswith(name + "_")),
                     key=len, default=folder)
        for line in log.read_text(errors="replace").splitlines():
            line = line.strip()
            match = FIGURE.match(line)
            if match:
                figures.setdefault(bench, {}).setdefault(match.group(1), {})[corner] = match.group(2)
            elif FAILURE.match(line):
                failures.append((bench, corner, line))
    return figures, failures


def corner_table(rows):
    lines = ["| Row | " + " | ".join(CORNERS) + " | Unit | Netlist |",
             "|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, corners in rows.items():
        values = [corners.get(corner, ("not measured", "", ""))[0] or "not measured"
                  for corner in CORNERS]
        units = {entry[1] for entry in corners.values() if entry[1]}
        netlists = {entry[2] for entry in corners.values() if entry[2]}
        lines.append(f"| {row} | " + " | ".join(values) +
                     f" | {', '.join(sorted(units))} | {', '.join(sorted(netlists))} |")
    return "\n".join(lines)


def figure_table(figures):
    lines = ["| Bench | Figure | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for bench, names in figures.items():
        for name, corners in names.items():
            lines.append(f"| {bench} | {name} | " +
                         " | ".join(corners.get(corner, "") for corner in CORNERS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/datasheet", help="folder of the run")
    parser.add_argument("--output", default="datasheet/results.md")
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd()
    spec = pathlib.Path(args.run) / "spec"
    table_path, values_path = spec / "table.md", spec / "values.csv"
    for path in (table_path, values_path):
        if not path.is_file():
            parser.exit(1, f"datasheet_table: no {path}, run make characterize\n")
    table, stamp = spec_table(table_path, table_path, root, "datasheet_table",
                              "run make characterize again")
    rows = per_corner(values_path)
    figures, failures = run_logs(spec)
    if not figures:
        parser.exit(1, f"datasheet_table: no run in {spec} printed a figure\n")

    source = (f"Written by scripts/datasheet_table.py from `{args.command}`, "
              f"run on {stamp:%Y-%m-%d %H:%M} UTC {commit_line(root)}.")
    failed = "\n".join(f"- {bench} at {corner}: {line}" for bench, corner, line in failures)
    text = (f"{INTRO}\n## Results\n\n{source}\n\n"
            "The first table gives the worst of each figure over the corners. Every row is a "
            "stretch row, which gates nothing, and a bound is shown only where the specification "
            "gives one.\n\n"
            f"{table}\n\n### At each corner\n\n{corner_table(rows)}\n\n"
            "### Every figure printed\n\n"
            f"{figure_table(figures)}\n\n### Failures\n\n"
            f"{failed or 'No run printed a failure.'}\n")
    pathlib.Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
