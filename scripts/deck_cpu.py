#!/usr/bin/env python3
# ----------------------------------------------------------------------
# deck_cpu.py   CPU seconds of a plain deck's analyses
# ----------------------------------------------------------------------
"""Reads the log of one deck run ($SIGNOFF_DIR/run.log), whose control
section ends with `rusage time`, and prints ngspice's own count of the
CPU seconds spent in its analyses (parsing and model loading are not in
it) as cpu_s. A log without that line fails."""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)\s*$")


def analysis_seconds(text):
    """The last cumulative analysis time of an ngspice log."""
    found = LINE.findall(text)
    if not found:
        raise ValueError("no 'Total analysis time' line: the deck must end its control section with rusage time")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("deck_cpu: SIGNOFF_DIR is not set")
    try:
        seconds = analysis_seconds((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"deck_cpu: {error}")
    print(f"cpu_s = {seconds:.3f}")


if __name__ == "__main__":
    main()
