#!/usr/bin/env python3
"""Run time of each bench of a sign-off run, from its run folders."""

import argparse
import pathlib
import sys


def run_seconds(folder):
    """Seconds from the run's deck, or a command bench's command line, to its last file."""
    starts = [folder / "run.sp", folder / "command.log.cmd"]
    deck = next((path for path in starts if path.is_file()), None)
    if deck is None:
        return None
    start = deck.stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.iterdir())
    return end - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/amprailgain",
                        help="folder of the sign-off run")
    args = parser.parse_args(argv)

    spec = pathlib.Path(args.run) / "spec"
    if not spec.is_dir():
        parser.exit(1, f"bench_times: no {spec}, run signoff run first\n")

    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        parser.exit(1, f"bench_times: no bench folders in {spec}\n")
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}  longest run")
    grand_total = 0.0
    for bench in benches:
        times = {}
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(folder)
            if seconds is None:
                parser.exit(1, f"bench_times: {folder} has no run.sp or command.log.cmd\n")
            times[folder.name] = seconds
        if not times:
            parser.exit(1, f"bench_times: {bench} has no runs\n")
        longest = max(times, key=times.get)
        print(f"{bench.name:<12} {len(times):>5} {sum(times.values()):>9.1f} "
              f"{times[longest]:>10.1f}  {longest}")
        grand_total += sum(times.values())
    print(f"{'all':<12} {'':>5} {grand_total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
