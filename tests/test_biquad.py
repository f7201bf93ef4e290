# ----------------------------------------------------------------------
# test_biquad.py   transfer function against the published example
# ----------------------------------------------------------------------
import numpy as np
import pytest

from bakquad import biquad, measure
from bakquad.capacitors import COUNTS


def peak_q(f, gain):
    """Q from the -3 dB width of the resonant peak."""
    top = np.argmax(gain)
    half = gain[top] / np.sqrt(2)
    low = np.interp(half, gain[:top + 1], f[:top + 1])
    high = np.interp(half, gain[top:][::-1], f[top:][::-1])
    return f[top] / (high - low)


def test_published_example_notch_and_q():
    # 1.7 kHz notch and Q of 30 at a 128 kHz clock, poles at the product's ratio
    fclk, notch, q = 128e3, 1.7e3, 30.0
    caps = biquad.caps_from_ratios(biquad.ratios(fclk / notch, 90 * notch / (fclk / 75.3), q, 0.05))
    f = np.linspace(100, 3000, 290001)
    gain = np.abs(biquad.response(f / fclk, caps))
    assert f[np.argmin(gain)] == pytest.approx(notch, abs=0.02)
    assert biquad.notch(caps) * fclk == pytest.approx(notch, rel=1e-9)
    assert peak_q(f, gain) == pytest.approx(q, rel=0.02)
    assert biquad.dc_gain(caps) == pytest.approx(-1.0)


def test_product_unit_counts():
    # The sampled-data notch lies 0.4 % above fclk/75.3, and the
    # continuous input (Ci half a period ahead) brings it to 0.21 % below,
    # which OTA2's lag behind Ci raises by 0.08 to 0.20 % (the model's).
    assert 1 / biquad.notch() == pytest.approx(75.007, abs=0.002)
    notch = measure.response_notch(biquad.continuous_response, 1 / 75.3)
    assert (notch * 75.3 - 1) * 100 == pytest.approx(-0.209, abs=0.002)
    pole, q = biquad.poles()
    assert 1 / pole == pytest.approx(90, rel=2e-3)
    assert q == pytest.approx(3.0, rel=0.03)
    assert biquad.dc_gain() == pytest.approx(-1.0, abs=1e-12)


def test_swapped_input_branches_move_the_dc_gain():
    caps = dict(COUNTS, C1a=COUNTS["C1a"] * 2)
    assert biquad.dc_gain(caps) == pytest.approx(-2.0)


def test_continuous_response_matches_the_phase_equations():
    # the first plan's damped units: D 83, Ci 59, Cb 8, Ce 2
    caps = dict(COUNTS, D=83, Ci=59, Cb=8, Ce=2)
    notch = measure.response_notch(lambda f: biquad.continuous_response(f, caps), 1 / 75.3)
    assert 1 / notch == pytest.approx(75.78, abs=0.02)
    assert biquad.continuous_response(1e-7, caps) == pytest.approx(-1.0, abs=1e-5)
    # the sampled-data numerator alone puts the notch at fclk/75.33
    assert abs(1 / notch - 1 / biquad.notch(caps)) > 0.3
