#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stability_post.py   phase margin of each broken OTA loop
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import measure  # noqa: E402

LOOPS = ["integrator_phase1", "integrator_phase2", "integrator_gap", "damped_phase1", "damped_phase2", "damped_gap"]
MIN_LOW_GAIN_DB = 60.0

folder = Path(os.environ["SIGNOFF_DIR"])
margins, gains = [], []
for k, name in enumerate(LOOPS, 1):
    path = folder / f"loop{k}"
    if not path.exists():
        sys.exit(f"stability: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4:
        sys.exit(f"stability: {path} holds {data.shape[1]} columns, not 4")
    freq, loop = data[:, 0], data[:, 1] + 1j * data[:, 3]
    gain_1k = 20 * np.log10(abs(np.interp(1e3, freq, np.abs(loop))))
    margin, crossing = measure.phase_margin(freq, loop)
    margins.append(margin)
    gains.append(gain_1k)
    print(f"{name}_loop_1k_db = {gain_1k:.3f}")
    print(f"{name}_crossover_mhz = {crossing / 1e6:.4f}")
    print(f"pm_deg = {margin:.3f}")

# The operating point is only trusted where the loop gain is high at 1 kHz.
if min(gains) < MIN_LOW_GAIN_DB:
    sys.exit(f"stability: loop gain at 1 kHz is {min(gains):.1f} dB, under the {MIN_LOW_GAIN_DB:.0f} dB that a defined operating point needs")
print(f"pm_worst_deg = {measure.worst(margins):.3f}")
