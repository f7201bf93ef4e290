# ----------------------------------------------------------------------
# test_spread.py   offset spread from mismatch coefficients, known answers
# ----------------------------------------------------------------------
import math

import pytest

from bakquad import capacitors, spread

KIT = {"sg13g2_lv_nmos_delvto_mm": 0.004, "sg13g2_lv_nmos_dl_mm": 2e-9, "sg13g2_lv_pmos_delvto_mm": 0.002,
       "sg13g2_lv_pmos_dl_mm": 2e-9, "nmos_tox": spread.EPS_OX / 0.01, "pmos_tox": spread.EPS_OX / 0.01}


def test_switches_on_sn_are_read_from_the_integrator():
    names = {name: (width, length, ends) for name, width, length, ends in spread.sn_switches()}
    assert names["xsq"] == (3e-6, 0.13e-6, 1) and names["xdq"][2] == 2
    assert "xrq" not in names and "xsb" in names


def test_ota_term_is_the_pair_difference():
    width, length = spread.input_pair()
    expected = math.sqrt(2) * 0.002 / math.sqrt(width * length * 1e12)
    assert spread.ota_offset_sigma(KIT) == pytest.approx(expected, rel=1e-12)


def test_switch_charge_of_one_known_device(monkeypatch):
    # one through switch of 1 um by 1 um, Cox 10 fF/um^2, 0.4 V overdrive
    monkeypatch.setattr(spread, "sn_switches", lambda: [("x", 1e-6, 1e-6, 1)])
    threshold = 0.5 * 1e-12 * 0.01 * 0.004
    channel = 0.5 * 1e-12 * 0.01 * 0.4 * 2e-9 / 1e-6
    assert spread.switch_charge_sigma(KIT, 0.4) == pytest.approx(math.hypot(threshold, channel), rel=1e-12)
    total, ota, switches = spread.output_sigma(0.1, 1.2, threshold=0.45, kit=KIT)
    assert switches == pytest.approx(spread.switch_charge_sigma(KIT, 0.4) / capacitors.farads("C1b"))
    assert total == pytest.approx(math.hypot(ota, switches))


def test_the_kit_is_read_where_pdk_root_points(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(OSError):
        spread.coefficients()
