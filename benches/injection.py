#!/usr/bin/env python3
# ----------------------------------------------------------------------
# injection.py   charge left on sn per period, integrator alone
# ----------------------------------------------------------------------
"""With --nulled, the kit's mismatch is off and OTA1's reference is moved
by the OTA's systematic offset, so that sn sits at agnd and only charge
is left."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, blocks, capacitors, deck, openloop  # noqa: E402

speed, vdd, folder = bench.environment()
files, ref, cpu, figures = deck.signoff_files(), deck.AGND, 0.0, {}
if "--nulled" in sys.argv[1:]:
    files = (blocks.mismatch_free(files[0], folder), files[1])
    offset, cpu = openloop.ota_offset(folder / "offset", speed, files)
    ref = deck.AGND - offset
    figures["ota_offset_mv"] = offset * 1e3

slope, seconds, points = openloop.drift(folder / "injection", speed, vdd, ref, files=files)
charge = openloop.charge(slope)
bench.report(**figures, q_fc=charge * 1e15, offset_mv=charge / capacitors.farads("C1b") * 1e3,
             drift_uv=slope * 1e6, cpu_s=cpu + seconds, points=points)
