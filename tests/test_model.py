# ----------------------------------------------------------------------
# test_model.py   phase-by-phase model against known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from bakquad import balance, biquad, capacitors, measure, model
from test_biquad import peak_q

STRAYS = dict(cs=20e-15, cq=95e-15, co1=69e-15, co2=96e-15)


def published_caps():
    # 1.7 kHz notch, Q of 30 at a 128 kHz clock; CP and CA do not touch the signal
    ratio = biquad.ratios(128e3 / 1.7e3, 90 * 1.7e3 / (128e3 / 75.3), 30.0, 0.05)
    caps = biquad.caps_from_ratios(ratio, c2=20.0)
    caps["CP"] = 3.3 * caps["C2"]
    caps["CA"] = balance.ideal_ca(balance.Plates(c1=caps["C1a"] + caps["C1b"], c2=caps["C2"], cp=caps["CP"]))
    return caps


def published(caps):
    p = model.ideal(caps)
    f = np.linspace(1000, 2500, 15001)
    gain = np.abs(model.response(p, f / 128e3, held=True))
    try:
        notch = model.notch(p, 1.7e3 / 128e3, held=True) * 128e3
    except measure.MeasureError:
        notch = np.nan
    return notch, peak_q(f, gain), model.response(p, 1e-7, held=True).real


def test_published_example_from_the_phase_equations():
    notch, q, dc = published(published_caps())
    assert notch == pytest.approx(1.7e3, abs=0.5)
    assert q == pytest.approx(30.0, rel=0.03)
    assert dc == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("change", [{"C2": 2.0}, {"Ci": 0.5}, "swap Cb Ce", "swap Cb Ci"])
def test_published_example_catches_a_factor_of_two_or_a_swap(change):
    caps = published_caps()
    if isinstance(change, dict):
        for name, factor in change.items():
            caps[name] *= factor
    else:
        _, first, second = change.split()
        caps[first], caps[second] = caps[second], caps[first]
    notch, q, dc = published(caps)
    # a notch gone from the band counts as caught
    assert not abs(notch - 1.7e3) <= 20 or abs(q / 30 - 1) > 0.2 or abs(dc + 1) > 0.2


def test_ideal_product_matches_the_transfer_function():
    f = np.array([1e-4, 1 / 90, 1 / 75.78, 0.02, 0.2])
    assert np.allclose(model.response(model.Parameters(), f), biquad.continuous_response(f), atol=1e-12)
    assert np.allclose(model.response(model.Parameters(), f, held=True), biquad.response(f), atol=1e-12)


def test_offset_follows_the_balance_of_the_design_note():
    units = capacitors.UNIT_F
    caps = {name: capacitors.farads(name) for name in capacitors.COUNTS}
    plates = balance.Plates(c1=caps["C1a"] + caps["C1b"], c2=caps["C2"], cp=caps["CP"], **STRAYS)
    for ca in (120, 133, 140):
        p = model.Parameters(caps=dict(caps, CA=ca * units), x0=1e-3, **STRAYS)
        expected = balance.output_offset_per_offset(plates, ca * units, caps["C1b"]) * 1e-3
        assert model.offset(p) == pytest.approx(expected, rel=1e-6)


def test_charge_into_sn_reaches_the_output_through_c1b():
    c1b, c2, cp = (capacitors.farads(name) for name in ("C1b", "C2", "CP"))
    assert model.offset(model.Parameters(q2=-0.2e-15)) == pytest.approx(0.2e-15 / c1b, rel=1e-6)
    # at the start of phase 1 only C2 / (C2 + CP) of it counts
    assert model.offset(model.Parameters(q1=-0.2e-15)) == pytest.approx(0.2e-15 / c1b * c2 / (c2 + cp), rel=1e-6)


def test_otas_offsets_and_finite_gain():
    # OTA2's offset shifts v1 only; finite gain leaves no offset by itself
    assert abs(model.offset(model.Parameters(x0d=5e-3))) < 1e-9
    assert abs(model.offset(model.Parameters(a1=3000, a2=3000))) < 1e-9
    # finite gain moves the notch by a few hundredths of a percent; the
    # single-pole settling of the steps is left out of the response
    base = model.notch(model.Parameters())
    assert abs(model.notch(model.Parameters(a1=3000, a2=3000)) / base - 1) < 2e-3
    assert model.notch(model.Parameters(settle1=0.01, settle2=0.01)) == pytest.approx(base, rel=1e-12)


# ----------------------------------------------------------------------
# OTA2's lag behind the continuous input
# ----------------------------------------------------------------------
def test_lag_charge_carried_off_by_cb_and_ce():
    # vin steps by 1 V one lag before the end of phase 1: vout lags it by
    # Ci / (D + Ce), the node holds Ci / total, and when x leaves, Cb and
    # Ce take their share away, which phase 2 leaves on vout.
    c = {name: capacitors.farads(name) for name in capacitors.COUNTS}
    p = model.Parameters()
    start = model.State()
    lagged = model.phase2(model.phase1(start, 1.0, p, lagged=0.0), 1.0, p)
    plain = model.phase2(model.phase1(start, 1.0, p), 1.0, p)
    total = c["D"] + c["Ci"] + c["Cb"] + c["Ce"]
    expected = c["Ci"] * (c["D"] / (c["D"] + c["Ce"]) - (c["D"] + c["Ci"]) / total) / c["D"]
    assert lagged.vout - plain.vout == pytest.approx(expected, rel=1e-9)
    # with Cb and Ce off the node the lag is only a delay, and nothing is lost
    bare = model.Parameters(caps=dict(c, Cb=0.0, Ce=0.0))
    assert model.phase2(model.phase1(start, 1.0, bare, lagged=0.0), 1.0, bare).vout == \
        pytest.approx(model.phase2(model.phase1(start, 1.0, bare), 1.0, bare).vout, abs=1e-15)


def test_lag_raises_the_continuous_notch():
    base = model.notch(model.Parameters())
    lagged = model.notch(model.Parameters(lag1=0.05, lag2=0.05))
    # about (Cb + Ce) / total of Ci's charge per period of lag, half of it in frequency
    assert 0.001 < lagged / base - 1 < 0.003
    f = np.array([0.003, 1 / 90, 0.02])
    held = model.Parameters(lag1=0.05, lag2=0.05)
    assert np.allclose(model.response(held, f, held=True), biquad.response(f), atol=1e-12)


# ----------------------------------------------------------------------
# Output read step and the long record
# ----------------------------------------------------------------------
def test_read_step_moves_the_offset_and_not_the_response():
    base = model.Parameters(a1=1e4, a2=1e4, q2=0.2e-15)
    moved = model.Parameters(a1=1e4, a2=1e4, q2=0.2e-15, read_step=-1e-3)
    assert model.offset(moved) - model.offset(base) == pytest.approx(-1e-3, abs=1e-9)
    f = np.array([0.003, 1 / 75.3, 0.02])
    assert np.allclose(model.response(moved, f), model.response(base, f), rtol=0, atol=1e-12)


def test_thd_of_a_linear_model_is_at_the_numerical_floor():
    assert model.thd(model.Parameters(), 0.15, 1 / 106) < -200


def test_thd_grows_with_the_gain_tilt_and_slope():
    mild = model.thd(model.Parameters(a1=1e4, a2=1e4, gain_slope=3.0), 0.15, 1 / 106)
    strong = model.thd(model.Parameters(a1=1e4, a2=1e4, gain_slope=30.0), 0.15, 1 / 106)
    tilted = model.thd(model.Parameters(a1=1e4, a2=1e4, gain_tilt=5.0), 0.15, 1 / 106)
    assert -200 < mild < -60
    assert strong > mild + 15
    assert tilted > -200
