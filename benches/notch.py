#!/usr/bin/env python3
# ----------------------------------------------------------------------
# notch.py   notch depth and frequency on phase-2 samples
# ----------------------------------------------------------------------
"""A tone at the design's notch for a continuous input (fclk/75.78) is
applied through 1 kohm, and its phasor at the phi2 falls is fitted beside
the free ringing of the design's poles, which the tone's start excites. A
tone a few tenths of a percent off the true notch reads far less than the
notch's depth, so the depth is taken from the design's response near the
notch corrected by the measured tone: the difference at the tone is taken
as constant across the notch, and the least corrected response is the
floor. The DC gain is the design's, -C1a/C1b."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, biquad, deck, measure  # noqa: E402

TONE_V = 0.1
TONE_RATIO = 75.3
CYCLES = 78
SETTLE = 3

speed, vdd, folder = bench.environment()
fclk = deck.filter_clock(speed)
tone = measure.response_notch(biquad.continuous_response, 1 / TONE_RATIO)

start = deck.mid_phase(speed, 0, 2)
run = deck.Transient(speed, CYCLES, f"sin({deck.AGND} {TONE_V} {tone * fclk:.6e} {start:.6e})",
                     save=("vout", "phi2", "insrc", "xdut." + bench.BIAS_NODE))
(t, (vout, phi2, source, vnr, _)), seconds, points = deck.run(run, folder, "tone")
bench.check_bias(t, vnr)
if float(np.interp(start, t, phi2)) < vdd / 2:
    raise deck.RunError("the tone did not start in phase 2: the clock phase after reset has moved")

# phi2 falls from the third cycle after the tone's start
falls = measure.crossings(t, phi2, vdd / 2, falling=True)
falls = falls[falls > deck.mid_phase(speed, SETTLE, 2)]
if falls.size < CYCLES - SETTLE - 1:
    raise deck.RunError(f"{falls.size} phase-2 samples, {CYCLES - SETTLE - 1} expected")
y, u = measure.sample(t, vout, falls), measure.sample(t, source, falls)

at_tone = measure.tone_phasor(y, tone, bench.design_pole(), harmonics=2, drift=True) / measure.tone_phasor(u, tone)
floor, notch = measure.corrected_notch(biquad.continuous_response, at_tone, tone)
dc_gain = biquad.dc_gain()

bench.report(depth_db=20 * np.log10(abs(dc_gain) / floor), tone_depth_db=20 * np.log10(abs(dc_gain) / abs(at_tone)),
             freq_error_pct=(notch * TONE_RATIO - 1) * 100, notch_hz=notch * fclk, cpu_s=seconds, points=points)
