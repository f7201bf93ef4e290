#!/usr/bin/env python3
# ----------------------------------------------------------------------
# headroom.py   both OTA outputs under a full-scale tone
# ----------------------------------------------------------------------
"""A 300 mVpp tone at fclk/ratio (91, beside the poles, or 106, from the
parameter ratio). Each OTA must hold its gain over the swing of its
output: margin_mv is the swing's margin inside agnd +/- 0.2 V, over which
the OTA is sized for 70 dB at every corner (ota_gain row), and
peak_gain_db the least open-loop gain of the OTA cell, mismatch off, at
the lowest and highest levels that the two outputs reached. The run lasts
three ring time constants of the poles, so that the tone beside them
builds up to 95 % of its swing."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, blocks, deck  # noqa: E402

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
run = deck.Transient(speed, CYCLES, tone, save=("vout", "xdut.v1", "agnd", "xdut." + bench.BIAS_NODE),
                     xtrtol=deck.XTRTOL)
(t, (vout, v1, agnd, vnr, _)), seconds, points = deck.run(run, folder, "tone")
bench.check_bias(t, vnr)

# swing of each OTA output about agnd after the first cycles
margins, peaks = [], []
after = t >= deck.mid_phase(speed, SKIP, 2)
for name, wave in (("v1", v1), ("vout", vout)):
    low, high = float(np.min(wave[after] - agnd[after])), float(np.max(wave[after] - agnd[after]))
    margins.append(SWING_V - max(-low, high))
    peaks += [low, high]
    bench.report(**{f"{name}_low_mv": low * 1e3, f"{name}_high_mv": high * 1e3})

# the OTA's open-loop gain at those peaks, from the ota_ac deck
header, netlist = deck.signoff_files()
cpu_start = deck.child_cpu()
gains = blocks.gain_at(blocks.mismatch_free(header, folder), netlist, peaks, folder / "peak_gain")
seconds += deck.child_cpu() - cpu_start
bench.report(margin_mv=min(margins) * 1e3, peak_gain_db=min(gains), cpu_s=seconds, points=points)
