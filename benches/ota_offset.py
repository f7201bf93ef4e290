#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ota_offset.py   OTA1 systematic offset in the drawn integrator
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, blocks, deck, openloop  # noqa: E402

speed, vdd, folder = bench.environment()
header, netlist = deck.signoff_files()
offset, seconds = openloop.ota_offset(folder / "offset", speed, (blocks.mismatch_free(header, folder), netlist))
bench.report(ota_offset_mv=offset * 1e3, cpu_s=seconds)
