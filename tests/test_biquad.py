# ----------------------------------------------------------------------
# test_biquad.py   transfer function against the published example
# ----------------------------------------------------------------------
import numpy as np
import pytest

from bakquad import biquad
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
    assert 1 / biquad.notch() == pytest.approx(75.3, rel=5e-4)
    pole, q = biquad.poles()
    assert 1 / pole == pytest.approx(90, rel=2e-3)
    assert q == pytest.approx(3.0, rel=0.03)
    assert biquad.dc_gain() == pytest.approx(-1.0, abs=1e-12)


def test_swapped_input_branches_move_the_dc_gain():
    caps = dict(COUNTS, C1a=COUNTS["C1a"] * 2)
    assert biquad.dc_gain(caps) == pytest.approx(-2.0)


def test_continuous_response_matches_the_phase_equations():
    from bakquad import measure
    notch = measure.response_notch(biquad.continuous_response, 1 / 75.3)
    assert 1 / notch == pytest.approx(75.78, abs=0.02)
    assert biquad.continuous_response(1e-7) == pytest.approx(-1.0, abs=1e-5)
    # the sampled-data numerator alone puts the notch at fclk/75.33
    assert abs(1 / notch - 1 / biquad.notch()) > 0.3
