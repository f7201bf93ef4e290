#!/usr/bin/env python3
# ----------------------------------------------------------------------
# injection.py   charge left on sn per period, integrator alone
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, capacitors, openloop  # noqa: E402

speed, vdd, folder = bench.environment()
slope, seconds, points = openloop.drift(folder / "injection", speed, vdd)
charge = openloop.charge(slope)
bench.report(q_fc=charge * 1e15, offset_mv=charge / capacitors.farads("C1b") * 1e3, drift_uv=slope * 1e6,
             cpu_s=seconds, points=points)
