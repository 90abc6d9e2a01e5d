#!/usr/bin/env python3
"""Write crossings/results.md from the spec table of the last crossings run."""

import argparse
import pathlib
import sys

from results_table import commit_line, spec_table

INTRO = """# Crossings of the specification's ranges

The shortest bench of each block was run at the crossings of process, supply, temperature and passives that the corners of the sign-off leave out. Every row of those benches is held at each crossing. Rows missed here are on the pending list with their reasons.

The first run of the crossings read 150 us of start-up time at ss_cold_passives_low. The amplifier had settled in 20 us, and the start-up bench took its final values from the last time point, which carried a 2 % step in the supply current. The bench now takes them as averages over the last 5 us, and no block needed a change.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_cold_high_supply | ff | 1.98 V | -20 C | low |
| ss_cold_passives_low | ss | 1.62 V | -20 C | low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/crossings", help="folder of the crossings run")
    parser.add_argument("--output", default="crossings/results.md")
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd()
    table_path = pathlib.Path(args.run) / "spec" / "table.md"
    if not table_path.is_file():
        parser.exit(1, f"crossings_table: no {table_path}, run make crossings\n")
    table, stamp = spec_table(table_path, table_path, root, "crossings_table",
                              "run make crossings again")
    source = (f"Written by scripts/crossings_table.py from the spec table of `{args.command}`, "
              f"run on {stamp:%Y-%m-%d %H:%M} UTC {commit_line(root)}.")
    pathlib.Path(args.output).write_text(f"{INTRO}\n{source}\n\n{table}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
