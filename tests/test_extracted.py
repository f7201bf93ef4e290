# ----------------------------------------------------------------------
# test_extracted.py   loop break in an extracted netlist
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from bakquad import extracted

CASE = Path(__file__).parent / "cases" / "extracted_integrator.spice"


def opened():
    return extracted.break_output(CASE.read_text(), "integrator", "out", "x", "tap", "sn")


def test_output_devices_move_and_the_load_stays():
    text, moved = opened()
    assert moved == {"mos": 2, "cap": 1, "wire": 1}
    lines = text.splitlines()
    assert lines[0] == ".subckt integrator_open vin out sn xota_nz vss x tap"
    assert "X1 x xota_out1 vss vss sg13_lv_nmos w=4u l=0.5u" in lines
    assert "X2 xota_l0 vss x vdd sg13_lv_pmos w=4u l=0.13u" in lines
    assert "X3 x xota_nz cap_cmim l=30.6u w=30.6u" in lines
    assert "Cw0 x xota_out1 1e-15" in lines

    # C2 and the wire to sn are the load, and stay on out
    assert "X0 sn out cap_cmim l=5.77u w=5.77u" in lines
    assert "Cw1 out sn 2e-15" in lines
    assert "rsense sn tap 1m" in lines
    assert lines[-1] == ".ends integrator_open"


def test_continuation_lines_are_joined():
    text, _ = opened()
    assert "X4 vin sn vss vss sg13_lv_nmos w=1u l=0.5u" in text.splitlines()


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".subckt integrator", ".subckt other"),
    lambda text: text.replace(".ends integrator", ""),
    lambda text: text.replace("X3 out xota_nz", "X3 sn xota_nz"),
    lambda text: text.replace("X1 out", "X1 vin").replace("X2 xota_l0 vss out", "X2 xota_l0 vss vin"),
    lambda text: text.replace(" sn", " sm"),
    lambda text: "",
])
def test_a_netlist_without_the_loop_fails(damage):
    with pytest.raises(extracted.NetlistError):
        extracted.break_output(damage(CASE.read_text()), "integrator", "out", "x", "tap", "sn")


def test_couplings_are_deleted_by_net_pair():
    text, dropped = extracted.without_couplings(CASE.read_text(), [("sn", "out")])
    assert dropped == {("sn", "out"): 1}
    assert "Cw1" not in text and "Cw0 out xota_out1 1e-15" in text
    assert "X0 sn out cap_cmim l=5.77u w=5.77u" in text
    with pytest.raises(extracted.NetlistError):
        extracted.without_couplings(CASE.read_text(), [("sn", "q")])


def test_a_switch_of_the_network_stays_on_out():
    switch = "X5 out p1 ae vss sg13_lv_nmos w=1u l=0.5u\n"
    text = CASE.read_text().replace("Cw0", switch + "Cw0")
    opened, moved = extracted.break_output(text, "integrator", "out", "x", "tap", "sn", network=("ae",))
    assert moved == {"mos": 2, "cap": 1, "wire": 1}
    assert switch.strip() in opened.splitlines()
    _, moved = extracted.break_output(text, "integrator", "out", "x", "tap", "sn")
    assert moved["mos"] == 3
