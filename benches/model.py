#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   whole-filter output offset on transistors, per sample
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, measure  # noqa: E402

WINDOW = 8
SETTLE = 1
AGREE_V = 0.05e-3

speed, vdd, folder = bench.environment()
save = ("vout", "phi2", "agnd", "xdut." + bench.BIAS_NODE)
run = deck.Transient(speed, SETTLE + 2 * WINDOW, save=save)
(t, (vout, phi2, agnd, vnr, _)), seconds, points = deck.run(run, folder, "offset")
bench.check_bias(t, vnr)

# phase-2 samples against the analog ground at the same instants
edges = measure.crossings(t, phi2, vdd / 2, falling=True)
edges = edges[edges > deck.mid_phase(speed, SETTLE, 2) - 0.5 / deck.filter_clock(speed)]
if edges.size < 2 * WINDOW:
    raise deck.RunError(f"{edges.size} phase-2 samples, {2 * WINDOW} needed")
error = measure.sample(t, vout, edges) - measure.sample(t, agnd, edges)

# The preset leaves the loop ringing, so each window fits a constant
# beside the free ringing of the design's poles.
pole = bench.design_pole()
first = measure.constant_beside_ringing(error[:WINDOW], pole)
second = measure.constant_beside_ringing(error[WINDOW:2 * WINDOW], pole)
if abs(second - first) > AGREE_V:
    raise deck.RunError(f"offset windows differ by {abs(second - first) * 1e3:.3f} mV: not settled")
bench.report(transistor_offset_mv=second * 1e3, window_change_mv=(second - first) * 1e3, cpu_s=seconds, points=points)
