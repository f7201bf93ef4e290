#!/usr/bin/env python3
# ----------------------------------------------------------------------
# notch.py   notch depth and frequency on phase-2 samples
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, measure  # noqa: E402

STEP_V = 0.01
TONE_V = 0.1
SECOND_STEP = 40
STEP_CYCLES = 90
TONE_CYCLES = 110
SETTLE = 3

speed, vdd, folder = bench.environment()
fclk = deck.filter_clock(speed)
save = ("vout", "phi2", "vin", "xdut." + bench.BIAS_NODE)
cpu, points = 0.0, 0


def samples(t, vout, phi2, vin, first):
    """vout at phi2 falls from cycle first on, vin there and at the phi2 rise before."""
    edges = measure.crossings(t, phi2, vdd / 2, falling=True)
    rises = measure.crossings(t, phi2, vdd / 2, falling=False)
    edges = edges[(edges > deck.mid_phase(speed, first, 2)) & (edges > rises[0])]
    before = np.array([rises[rises < edge][-1] for edge in edges])
    return measure.sample(t, vout, edges), measure.sample(t, vin, edges), measure.sample(t, vin, before)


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
y, u, uh = samples(t, vout, phi2, vin, -SETTLE)
numerator, half, denominator = measure.fit_half_sample(u, uh, y)
response = lambda f: measure.half_sample_response(numerator, half, denominator, f)  # noqa: E731
notch = measure.response_notch(response, 1 / 75.3)
dc_gain = float(response(0.0).real)
step_depth = 20 * np.log10(abs(dc_gain) / abs(response(notch)))
poles = np.roots(denominator)
pole = poles[np.argmax(poles.imag)]

# Tone run at the measured notch
t_tone = deck.mid_phase(speed, 0, 2)
run = deck.Transient(speed, TONE_CYCLES, f"sin({deck.AGND} {TONE_V} {notch * fclk:.6e} {t_tone:.6e})", save=save)
(t, (vout, phi2, vin, vnr, _)), seconds, count = deck.run(run, folder, "tone")
cpu, points = cpu + seconds, points + count
bench.check_bias(t, vnr)
y, u, _ = samples(t, vout, phi2, vin, SETTLE)
amplitude_in = measure.tone(u, notch)[0]
amplitude_out = measure.tone_beside_ringing(y, notch, pole)
tone_depth = 20 * np.log10(abs(dc_gain) * amplitude_in / amplitude_out)

bench.report(depth_db=step_depth)
bench.report(depth_db=tone_depth, freq_error_pct=(notch * 75.3 - 1) * 100, notch_hz=notch * fclk,
             dc_gain=dc_gain, pole_ratio=2 * np.pi / abs(np.log(pole)), pole_radius=abs(pole),
             cpu_s=cpu, points=points)
