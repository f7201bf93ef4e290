#!/usr/bin/env python3
# ----------------------------------------------------------------------
# decomposition.py   open-loop output offset split by cause
# ----------------------------------------------------------------------
"""The open-loop integrator with OTA1's systematic offset nulled and the
kit's mismatch off, run with one path of the damped integrator added at
a time. Each term is the change of the filter's output offset (mV) from
the run before. The read steps are the damped output's moves from C1b's
sampling to each later instant, with the vin and agnd sources each also
made 1 ohm."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, blocks, deck, openloop  # noqa: E402
from bakquad.openloop import Split  # noqa: E402

# runs in order, each adding one path to the one before
CHAIN = (
    ("alone", False, Split()),
    ("separate", True, Split(own_clocks=True, own_agnd=True, own_v1=True, source_ohm=0)),
    ("clock_load", True, Split(own_agnd=True, own_v1=True, source_ohm=0)),
    ("agnd_gates", True, Split(own_v1=True, source_ohm=0)),
    ("cb_branch", True, Split(source_ohm=0)),
    ("source", True, Split(source_ohm=1e3)),
)
LOW = (("vin_low", Split(source_ohm=1.0)), ("agnd_low", Split(source_ohm=1e3, agnd_ohm=1.0)))

speed, vdd, folder = bench.environment()
header, netlist = deck.signoff_files()
files = (blocks.mismatch_free(header, folder), netlist)
offset, cpu = openloop.ota_offset(folder / "offset", speed, files)
ref = deck.AGND - offset
figures, points, before = {"ota_offset_mv": offset * 1e3}, 0, 0.0

for name, damped, split in CHAIN:
    found = openloop.split_run(folder / name, speed, vdd, files, ref, damped, split)
    level = openloop.output_mv(found["drift"])
    figures[f"{name}_mv"] = level - before
    if name == "alone":
        figures["sn_mv"] = (found["sn"] - deck.AGND) * 1e3
    before, cpu, points = level, cpu + found["cpu_s"], points + found["points"]
figures.update({f"read_{instant}_mv": step * 1e3 for instant, step in found["reads"].items()})
figures["open_loop_mv"] = before + figures["read_phi2_mv"]

for name, split in LOW:
    found = openloop.split_run(folder / name, speed, vdd, files, ref, True, split)
    figures[f"drift_{name}_mv"] = openloop.output_mv(found["drift"])
    figures.update({f"read_{instant}_{name}_mv": step * 1e3 for instant, step in found["reads"].items()})
    cpu, points = cpu + found["cpu_s"], points + found["points"]

bench.report(**figures, cpu_s=cpu, points=points)
