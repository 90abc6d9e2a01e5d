#!/usr/bin/env python3
"""Copy the spec table of the last sign-off run into the README."""

import argparse
import datetime
import json
import pathlib
import subprocess
import sys

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def head_time(root):
    result = subprocess.run(["git", "log", "-1", "--format=%ct", "HEAD"], cwd=root,
                            capture_output=True, text=True)
    return int(result.stdout) if result.returncode == 0 else None


# the documents that make results writes, left out of the check for changes
WRITTEN = ("README.md", "doc/datasheet.md")


def commit_line(root, written=()):
    """HEAD and whether the tree has changes, other than in the files being written."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True)
    excluded = [f":(exclude){path}" for path in written]
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."] + excluded,
                           cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "outside a git checkout"
    state = "with uncommitted changes" if dirty.stdout.strip() else "clean"
    return f"at commit {head.stdout.strip()} ({state})"


def spec_table(table_path, stamp_path, root, name, again):
    """The spec table and the UTC time of its run; refuses a run older than HEAD.

    The text written names HEAD, so a run made before HEAD was committed
    would be credited to the wrong commit.
    """
    table = table_path.read_text().strip()
    if not table.startswith("| Row |"):
        raise SystemExit(f"{name}: {table_path} does not start with the table header")
    run_time = stamp_path.stat().st_mtime
    committed = head_time(root)
    if committed is not None and committed >= int(run_time):
        raise SystemExit(f"{name}: the run is older than HEAD, {again}")
    return table, datetime.datetime.fromtimestamp(run_time, datetime.timezone.utc)


def write_block(path, begin, end, body, name):
    """Replace what stands between the two markers of a document."""
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{name}: {path} needs one {begin} and one {end}")
    before, rest = text.split(begin)
    _, after = rest.split(end)
    path.write_text(f"{before}{begin}\n{body}\n{end}{after}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/amprailgain",
                        help="folder of the sign-off run")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd()
    run = pathlib.Path(args.run)
    table_path = run / "spec" / "table.md"
    report_path = run / "report.json"
    for path in (table_path, report_path):
        if not path.is_file():
            parser.exit(1, f"results_table: no {path}, run signoff run first\n")

    report = json.loads(report_path.read_text())
    verdict = report.get("verdict")
    if verdict is None:
        parser.exit(1, f"results_table: {report_path} has no verdict\n")
    table, stamp = spec_table(table_path, report_path, root, "results_table",
                              "run signoff run again")
    source = (f"Written by scripts/results_table.py from the spec table of "
              f"`signoff run signoff/amprailgain.toml` (SIGNOFF {verdict}), run on "
              f"{stamp:%Y-%m-%d %H:%M} UTC {commit_line(root, WRITTEN)}.")

    write_block(pathlib.Path(args.readme), BEGIN, END, f"{source}\n\n{table}", "results_table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
