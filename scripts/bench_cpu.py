#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_cpu.py   CPU seconds of each bench of a sign-off run
# ----------------------------------------------------------------------
"""Sums the cpu_s figure that each run of a bench printed (command.log of
a command bench, post.log of a deck) over the runs of one sign-off
folder's spec check, and prints a table: bench, runs, runs that printed
no figure, CPU seconds in all, and the least and most of one run."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^cpu_s = ([0-9.eE+-]+)\s*$")


def run_seconds(run):
    """The cpu_s that a run folder's logs give last, or None."""
    for name in ("command.log", "post.log"):
        path = run / name
        if path.exists():
            found = FIGURE.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def table(spec):
    """Rows (bench, runs, unprinted, total, least, most) of one spec folder."""
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        seconds = [run_seconds(run) for run in runs]
        printed = [value for value in seconds if value is not None]
        rows.append((bench.name, len(runs), len(runs) - len(printed), sum(printed),
                     min(printed, default=float("nan")), max(printed, default=float("nan"))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", type=Path, nargs="+", help="sign-off output folders (build/signoff/NAME)")
    args = parser.parse_args()
    status = 0
    for folder in args.folders:
        spec = folder / "spec"
        if not spec.is_dir():
            print(f"bench_cpu: {spec} is missing", file=sys.stderr)
            status = 1
            continue
        print(f"{folder.name}")
        print(f"  {'bench':<14} {'runs':>5} {'unprinted':>9} {'CPU-s':>10} {'least':>8} {'most':>8}")
        total = 0.0
        for bench, runs, unprinted, seconds, least, most in table(spec):
            print(f"  {bench:<14} {runs:>5} {unprinted:>9} {seconds:>10.1f} {least:>8.1f} {most:>8.1f}")
            total += seconds
        print(f"  {'all':<14} {'':>5} {'':>9} {total:>10.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
