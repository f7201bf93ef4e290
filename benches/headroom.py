#!/usr/bin/env python3
# ----------------------------------------------------------------------
# headroom.py   both OTA outputs under a full-scale tone
# ----------------------------------------------------------------------
"""A 300 mVpp tone at fclk/91, beside the poles, and one at fclk/106 are
run one after the other. Each OTA must keep its output within agnd +/- 0.2 V,
where it holds its gain, over the last ring time constant of the run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck  # noqa: E402

AMPLITUDE_V = 0.15
RATIOS = (91, 106)
CYCLES = 200
WINDOW = 86
SWING_V = 0.2

speed, vdd, folder = bench.environment()
fclk = deck.filter_clock(speed)
start = deck.mid_phase(speed, 0, 2)
cpu, points, margins = 0.0, 0, []
for ratio in RATIOS:
    tone = f"sin({deck.AGND} {AMPLITUDE_V} {fclk / ratio:.6e} {start:.6e})"
    run = deck.Transient(speed, CYCLES, tone, save=("vout", "xdut.v1", "agnd", "xdut." + bench.BIAS_NODE))
    (t, (vout, v1, agnd, vnr, _)), seconds, count = deck.run(run, folder, f"tone{ratio}")
    cpu, points = cpu + seconds, points + count
    bench.check_bias(t, vnr)
    last = t >= deck.mid_phase(speed, CYCLES - WINDOW, 2)
    for name, wave in (("v1", v1), ("vout", vout)):
        low, high = float(np.min(wave[last] - agnd[last])), float(np.max(wave[last] - agnd[last]))
        margin = SWING_V - max(-low, high)
        margins.append(margin)
        bench.report(**{f"{name}_low_mv_{ratio}": low * 1e3, f"{name}_high_mv_{ratio}": high * 1e3})
bench.report(margin_mv=min(margins) * 1e3, cpu_s=cpu, points=points)
