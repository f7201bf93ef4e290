#!/usr/bin/env python3
# ----------------------------------------------------------------------
# notch.py   notch depth and frequency on phase-2 samples
# ----------------------------------------------------------------------
"""A step run gives the half-sample fit of the filter: its DC gain, poles
and the shape of the response near the notch. A tone run at the fitted
notch gives the tone's own phasor, fitted beside the ringing of those
poles. The fit's error at the tone is taken as constant across the notch,
and the least response so corrected sets the depth, so that a tone a few
tenths of a percent from the true notch still reads its floor."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, measure  # noqa: E402

STEP_V = 0.01
TONE_V = 0.1
TONE_RATIO = 75.3
SECOND_STEP = 18
STEP_CYCLES = 40
TONE_CYCLES = 45
BEFORE = 3
SETTLE = 3

speed, vdd, folder = bench.environment()
fclk = deck.filter_clock(speed)
save = ("vout", "phi2", "vin", "xdut." + bench.BIAS_NODE)
cpu, points = 0.0, 0


def samples(t, vout, phi2, vin, first):
    """vout at phi2 falls from cycle first on, vin there and at the phi2 rise before."""
    falls = measure.crossings(t, phi2, vdd / 2, falling=True)
    rises = measure.crossings(t, phi2, vdd / 2, falling=False)
    falls = falls[(falls > deck.mid_phase(speed, first, 2)) & (falls > rises[0])]
    before = np.array([rises[rises < fall][-1] for fall in falls])
    return measure.sample(t, vout, falls), measure.sample(t, vin, falls), measure.sample(t, vin, before)


def in_phase2(t, phi2, when):
    return float(np.interp(when, t, phi2)) > vdd / 2


# Step run
# One step lands in the middle of a phase 2 and one in the middle of a
# phase 1, so that the fit tells the sampled C1a path from the continuous Ci.
t_up = deck.mid_phase(speed, 0, 2)
t_again = deck.mid_phase(speed, SECOND_STEP, 1)
wave = (f"pwl(0 {deck.AGND} {t_up:.6e} {deck.AGND} {t_up + 1e-9:.6e} {deck.AGND + STEP_V} "
        f"{t_again:.6e} {deck.AGND + STEP_V} {t_again + 1e-9:.6e} {deck.AGND + 2 * STEP_V})")
run = deck.Transient(speed, STEP_CYCLES, wave, save=save)
(t, (vout, phi2, vin, vnr, _)), seconds, count = deck.run(run, folder, "step")
cpu, points = cpu + seconds, points + count
bench.check_bias(t, vnr)
if not in_phase2(t, phi2, t_up) or in_phase2(t, phi2, t_again):
    raise deck.RunError("the steps did not land in the phases planned for them: the clock phase after reset has moved")
y, u, uh = samples(t, vout, phi2, vin, -BEFORE)
numerator, half, denominator = measure.fit_half_sample(u, uh, y, drift=True)
response = lambda f: measure.half_sample_response(numerator, half, denominator, f)  # noqa: E731
fitted_notch = measure.response_notch(response, 1 / TONE_RATIO)
dc_gain = float(response(0.0).real)
poles = np.roots(denominator)
pole = poles[np.argmax(poles.imag)]

# Tone run at the fitted notch
t_tone = deck.mid_phase(speed, 0, 2)
run = deck.Transient(speed, TONE_CYCLES, f"sin({deck.AGND} {TONE_V} {fitted_notch * fclk:.6e} {t_tone:.6e})", save=save)
(t, (vout, phi2, vin, vnr, _)), seconds, count = deck.run(run, folder, "tone")
cpu, points = cpu + seconds, points + count
bench.check_bias(t, vnr)
y, u, _ = samples(t, vout, phi2, vin, SETTLE)
at_tone = (measure.tone_phasor(y, fitted_notch, pole, harmonics=2, drift=True)
           / measure.tone_phasor(u, fitted_notch))
floor, notch = measure.corrected_notch(response, at_tone, fitted_notch)

bench.report(depth_db=20 * np.log10(abs(dc_gain) / floor),
             step_depth_db=20 * np.log10(abs(dc_gain) / abs(response(fitted_notch))),
             tone_depth_db=20 * np.log10(abs(dc_gain) / abs(at_tone)),
             freq_error_pct=(notch * TONE_RATIO - 1) * 100, step_freq_error_pct=(fitted_notch * TONE_RATIO - 1) * 100,
             notch_hz=notch * fclk, dc_gain=dc_gain, pole_ratio=2 * np.pi / abs(np.log(pole)), pole_radius=abs(pole),
             cpu_s=cpu, points=points)
