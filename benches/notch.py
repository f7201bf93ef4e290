#!/usr/bin/env python3
# ----------------------------------------------------------------------
# notch.py   notch depth and frequency from two flanking tones
# ----------------------------------------------------------------------
"""One run holds a tone below the notch and, after a phase-continuous
change, a tone above it. Their phasors at the phi2 falls, fitted beside the
free ringing of the poles (the pole fitted as well), give the offset and
the slope of the response near the notch, so that the notch's frequency
and floor are measured rather than taken from the design's shape. The
DC gain is the design's, -C1a/C1b."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, notch  # noqa: E402

speed, vdd, folder = bench.environment()
bench.report(**notch.flank_run(speed, vdd, folder))
