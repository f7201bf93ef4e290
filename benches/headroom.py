#!/usr/bin/env python3
# ----------------------------------------------------------------------
# headroom.py   both OTA outputs under a full-scale tone
# ----------------------------------------------------------------------
"""A 300 mVpp tone at fclk/ratio (91, beside the poles, or 106, from the
parameter ratio). Each OTA must keep its output within agnd +/- 0.2 V,
where it holds its gain. The run lasts three ring time constants of the
poles, so that the tone beside them builds up to 95 % of its swing."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck  # noqa: E402

AMPLITUDE_V = 0.15
CYCLES = 260
SKIP = 5
SWING_V = 0.2

speed, vdd, folder = bench.environment()
fclk = deck.filter_clock(speed)
start = deck.mid_phase(speed, 0, 2)
if "SIGNOFF_RATIO" not in os.environ:
    raise deck.RunError("the tone's ratio to the filter clock is given as the parameter ratio")
ratio = int(float(os.environ["SIGNOFF_RATIO"]))

tone = f"sin({deck.AGND} {AMPLITUDE_V} {fclk / ratio:.6e} {start:.6e})"
run = deck.Transient(speed, CYCLES, tone, save=("vout", "xdut.v1", "agnd", "xdut." + bench.BIAS_NODE))
(t, (vout, v1, agnd, vnr, _)), seconds, points = deck.run(run, folder, "tone")
bench.check_bias(t, vnr)

# swing of each OTA output about agnd after the first cycles
margins = []
after = t >= deck.mid_phase(speed, SKIP, 2)
for name, wave in (("v1", v1), ("vout", vout)):
    low, high = float(np.min(wave[after] - agnd[after])), float(np.max(wave[after] - agnd[after]))
    margins.append(SWING_V - max(-low, high))
    bench.report(**{f"{name}_low_mv": low * 1e3, f"{name}_high_mv": high * 1e3})
bench.report(margin_mv=min(margins) * 1e3, cpu_s=seconds, points=points)
