#!/usr/bin/env python3
"""Write the datasheet's table of every row at every corner from the last sign-off run."""

import argparse
import csv
import json
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from results_table import WRITTEN, commit_line, spec_table, write_block  # noqa: E402

BEGIN = "<!-- corners begin -->"
END = "<!-- corners end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")

# where each bench's figure comes from in this configuration
SOURCES = {
    "margin": "schematic",
    "model": "model against extracted core",
    "logic": "RTL and gates in Icarus",
    "flow": "OpenROAD flow",
}
WHOLE = "extracted core"


def rows_of(config_path):
    """Rows of a configuration and of the files it includes, in order."""
    config = tomllib.loads(config_path.read_text())
    rows = []
    include = config.get("include")
    if include:
        rows += rows_of(pathlib.Path(include))
    return rows + config.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"datasheet_corners: unreadable line in {path}: {record}")
            corner = record["where"].split()[0] if record["where"] else ""
            values.setdefault((record["row"], corner), []).append(value)
    if not values:
        raise SystemExit(f"datasheet_corners: no values in {path}")
    return values


def worst(row, numbers):
    if "max" in row:
        return max(numbers)
    if "min" in row:
        return min(numbers)
    raise SystemExit(f"datasheet_corners: row {row['name']} has no limit")


def limit_text(row):
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def table(rows, values):
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        # a mismatch row runs at tt unless it names its corners
        allowed = row.get("corners", ["tt"] if "samples" in row else CORNERS)
        cells = []
        for corner in CORNERS:
            numbers = values.get((row["name"], corner))
            if numbers:
                cells.append(f"{worst(row, numbers):.4g}")
            elif corner in allowed:
                cells.append("no value")
            else:
                cells.append("not run")
        bench = row["figure"].split(".")[0]
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch)"
        lines.append(f"| {about} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {SOURCES.get(bench, WHOLE)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/amprailgain", help="folder of the sign-off run")
    parser.add_argument("--config", default="signoff/amprailgain.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    run = pathlib.Path(args.run)
    report_path = run / "report.json"
    for path in (run / "spec" / "values.csv", run / "spec" / "table.md", report_path):
        if not path.is_file():
            parser.exit(1, f"datasheet_corners: no {path}, run signoff run first\n")
    verdict = json.loads(report_path.read_text()).get("verdict")
    if verdict is None:
        parser.exit(1, f"datasheet_corners: {report_path} has no verdict\n")
    _, stamp = spec_table(run / "spec" / "table.md", report_path, pathlib.Path.cwd(),
                          "datasheet_corners", "run signoff run again")

    body = table(rows_of(pathlib.Path(args.config)), read_values(run / "spec" / "values.csv"))
    source = (f"Written by scripts/datasheet_corners.py from `signoff run {args.config}` "
              f"(SIGNOFF {verdict}), run on {stamp:%Y-%m-%d %H:%M} UTC {commit_line(pathlib.Path.cwd(), WRITTEN)}.")

    write_block(pathlib.Path(args.datasheet), BEGIN, END, f"{source}\n\n{body}", "datasheet_corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
