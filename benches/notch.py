#!/usr/bin/env python3
# ----------------------------------------------------------------------
# notch.py   notch depth and frequency on phase-2 samples
# ----------------------------------------------------------------------
"""One run: a small step and a tone at fclk/75.3 start together in the
middle of a phase 2. A half-sample fit of all the samples gives the DC
gain, the poles and the shape of the response near the notch. The tone's
own phasor, fitted beside the ringing of those poles, corrects the fit
near the notch: the fit's error at the tone is taken as constant across
the notch, and the least response so corrected sets the depth."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, measure  # noqa: E402

STEP_V = 0.01
TONE_V = 0.1
TONE_RATIO = 75.3
CYCLES = 60
BEFORE = 3
SETTLE = 3

speed, vdd, folder = bench.environment()
fclk = deck.filter_clock(speed)
tone = 1 / TONE_RATIO

# Step and tone
start = deck.mid_phase(speed, 0, 2)
step = f"pwl(0 {deck.AGND} {start:.6e} {deck.AGND} {start + 1e-9:.6e} {deck.AGND + STEP_V})"
run = deck.Transient(speed, CYCLES, step, tone=f"sin(0 {TONE_V} {tone * fclk:.6e} {start:.6e})",
                     save=("vout", "phi2", "vin", "xdut." + bench.BIAS_NODE))
(t, (vout, phi2, vin, vnr, _)), seconds, points = deck.run(run, folder, "notch")
bench.check_bias(t, vnr)
if float(np.interp(start, t, phi2)) < vdd / 2:
    raise deck.RunError("the input did not start in phase 2: the clock phase after reset has moved")

# vout at phi2 falls, vin there and at the phi2 rise before
falls = measure.crossings(t, phi2, vdd / 2, falling=True)
rises = measure.crossings(t, phi2, vdd / 2, falling=False)
falls = falls[(falls > deck.mid_phase(speed, -BEFORE, 2)) & (falls > rises[0])]
before = np.array([rises[rises < fall][-1] for fall in falls])
y, u = (measure.sample(t, wave, falls) for wave in (vout, vin))
uh = measure.sample(t, vin, before)
if y.size < CYCLES:
    raise deck.RunError(f"{y.size} phase-2 samples, {CYCLES} or more expected")

# Half-sample fit of the whole record
numerator, half, denominator = measure.fit_half_sample(u, uh, y, drift=True, tones=(2 * tone,))
response = lambda f: measure.half_sample_response(numerator, half, denominator, f)  # noqa: E731
dc_gain = float(response(0.0).real)
fitted_notch = measure.response_notch(response, tone)
poles = np.roots(denominator)
pole = poles[np.argmax(poles.imag)]

# Tone phasors after the step and tone have started
tail = slice(BEFORE + SETTLE, None)
at_tone = measure.tone_phasor(y[tail], tone, pole, harmonics=2, drift=True) / measure.tone_phasor(u[tail], tone)
floor, notch = measure.corrected_notch(response, at_tone, tone)

bench.report(depth_db=20 * np.log10(abs(dc_gain) / floor),
             step_depth_db=20 * np.log10(abs(dc_gain) / abs(response(fitted_notch))),
             freq_error_pct=(notch * TONE_RATIO - 1) * 100, step_freq_error_pct=(fitted_notch * TONE_RATIO - 1) * 100,
             tone_depth_at_ratio_db=20 * np.log10(abs(dc_gain) / abs(at_tone)), notch_hz=notch * fclk,
             dc_gain=dc_gain, pole_ratio=2 * np.pi / abs(np.log(pole)), pole_radius=abs(pole),
             cpu_s=seconds, points=points)
