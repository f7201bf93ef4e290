# ----------------------------------------------------------------------
# test_blocks.py   model parameters from block figures, known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from bakquad import blocks, capacitors, openloop


def test_gain_terms_recover_tilt_and_slope():
    a0, tilt, slope = 1.5e4, -1.3, 6.8
    gain = {v: a0 / (1 + tilt * v + slope * v * v) for v in (-0.2, 0.0, 0.2)}
    assert blocks.gain_terms(gain) == pytest.approx((a0, tilt, slope), rel=1e-9)


def test_settle_fraction_adds_the_ota_and_switch_time_constants():
    tau = 1 / (2 * np.pi * 10e6) + 3e3 * capacitors.farads("C1a")
    assert blocks.settle_fraction(10e6, 3e3, 5 * tau) == pytest.approx(np.exp(-5), rel=1e-12)


def test_mismatch_free_header_loads_the_plain_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n.lib /kit/cornerCAP.lib cap_bcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ff\n.option seed=3\n")
    text = blocks.mismatch_free(header, tmp_path / "blocks").read_text()
    assert "mismatch\n" not in text.split("\n", 1)[1]
    assert ".lib /kit/cornerMOSlv.lib mos_ff\n" in text and ".lib /kit/cornerCAP.lib cap_bcs\n" in text
    assert text.startswith(f"* {header} with 2 sections")


def test_blocks_run_once_for_the_samples_of_a_corner(tmp_path, monkeypatch):
    """The first sample runs the blocks; a later one of the same corner,
    whose header differs only in its comment and seed, reads its figures;
    another supply runs them again."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends\n")
    made = []

    def fake_run(folder, speed, vdd):
        made.append(folder)
        return blocks.Blocks(gain={-0.2: 1e4, 0.0: 2e4, 0.2: 1e4}, crossover_hz=10e6, phase_margin_deg=60,
                             switch_ohm=3e3, charge_c=-0.25e-15, balance=0.1, read_step_v=-0.4e-3,
                             phase_s=95e-9, cpu_s=40.0, points=5)

    monkeypatch.setattr(blocks, "run", fake_run)
    found = {}
    for sample, vdd in ((1, 1.2), (2, 1.2), (3, 1.26)):
        header = tmp_path / f"header{sample}.spice"
        header.write_text(f"* tt speed=1 sample {sample}\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                          f".option seed={sample} method=gear\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        found[sample] = blocks.run_once(tmp_path / f"s{sample}" / "blocks", 1, vdd, cache=tmp_path / "cache")
    assert made == [tmp_path / "s1" / "blocks", tmp_path / "s3" / "blocks"]
    assert found[2][1] == str(tmp_path / "s1" / "blocks") and found[2][0] == found[1][0]
    assert found[2][0].gain == {-0.2: 1e4, 0.0: 2e4, 0.2: 1e4}


def test_parameters_take_the_charge_into_sn_with_its_sign():
    found = blocks.Blocks(gain={-0.2: 1e4, 0.0: 1e4, 0.2: 1e4}, crossover_hz=10e6, phase_margin_deg=60,
                          switch_ohm=3e3, charge_c=-0.25e-15, balance=0.1, read_step_v=-0.4e-3,
                          phase_s=95e-9, cpu_s=1.0, points=1)
    p = blocks.parameters(found)
    assert p.q2 == pytest.approx(0.25e-15) and p.read_step == pytest.approx(-0.4e-3)
    assert p.gain_slope == pytest.approx(0.0) and p.gain_tilt == pytest.approx(0.0)


def test_open_loop_deck_with_the_damped_load_and_a_reference_step():
    text = openloop.text("h.spice", "n.spice", 1, cycles=10, damped=True, step=(1e-6, 0.02), saves=("vd", "p2e"))
    assert "rin    agnd   vin    1k" in text and "xint   vin agnd v1" in text
    assert "xdamp  vin v1 vd" in text and "xsload" not in text
    assert "vref   ref      agnd   pwl(0 0 1.000000e-06 0 1.001000e-06 0.02)" in text
    assert "wrdata wave.txt v(v1) v(phi2) v(vd) v(p2e)" in text
    assert " 5.350000e-06 0 2n" in openloop.text("h.spice", "n.spice", 0, cycles=5, damped=True, stop=5.35e-6)
    alone = openloop.text("h.spice", "n.spice", 1)
    assert "xsload v1 ld p2 p2b" in alone and "xint   agnd agnd v1" in alone and "xdamp" not in alone


def test_blocks_read_back_from_printed_figures():
    found = blocks.Blocks(gain={-0.2: 1.1e4, 0.0: 1.5e4, 0.2: 1.7e4}, crossover_hz=11e6, phase_margin_deg=66,
                          switch_ohm=2.8e3, charge_c=-0.21e-15, balance=-0.01, read_step_v=-0.39e-3,
                          phase_s=95.8e-9, cpu_s=22.0, points=7000)
    printed = {"block_ota_gain_low_db": 20 * np.log10(1.1e4), "block_ota_gain_db": 20 * np.log10(1.5e4),
               "block_ota_gain_high_db": 20 * np.log10(1.7e4), "block_crossover_mhz": 11.0,
               "block_phase_margin_deg": 66.0, "block_switch_ohm": 2.8e3, "block_charge_fc": -0.21,
               "block_balance_mv_per_mv": -0.01, "block_read_step_mv": -0.39, "block_phase2_ns": 95.8,
               "block_cpu_s": 22.0, "block_points": 7000.0, "block_lag1": 0.0, "block_lag2": 0.0,
               "block_c1a_stray_ff": 0.0, "block_c1b_stray_ff": 0.0, "block_c2_stray_ff": 0.0}
    back = blocks.from_figures(printed)
    p, q = blocks.parameters(back), blocks.parameters(found)
    for name in ("a1", "gain_slope", "gain_tilt", "q2", "settle2", "read_step"):
        assert getattr(p, name) == pytest.approx(getattr(q, name), rel=1e-9)
    with pytest.raises(KeyError):
        blocks.from_figures({k: v for k, v in printed.items() if k != "block_charge_fc"})


def test_couplings_of_the_drawn_integrator_join_their_capacitors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt damped vin out\nCw0 a1 b 9e-15\n.ends\n"
                       ".subckt integrator vin vfb out agnd\nCw1 a1 b 1.4e-15\nCw2 B A2 0.9e-15\n"
                       "Cw3 out sn 24.9e-15\nCw4 b out 0.2e-15\nCw5 a1 a2 27e-15\nX1 b a1 cap_cmim l=5.77u w=5.77u\n"
                       ".ends integrator\n")
    strays = blocks.couplings(netlist)
    assert strays == pytest.approx({"C1a": 1.4e-15, "C1b": 0.9e-15, "C2": 25.1e-15}, rel=1e-12)
    found = blocks.Blocks(gain={-0.2: 1e4, 0.0: 1e4, 0.2: 1e4}, crossover_hz=10e6, phase_margin_deg=60,
                          switch_ohm=3e3, charge_c=0.0, balance=0.0, read_step_v=0.0, phase_s=95e-9, cpu_s=1.0,
                          points=1, lag1=0.05, lag2=0.04, strays=strays)
    p = blocks.parameters(found)
    assert p.caps["C1a"] == pytest.approx(capacitors.farads("C1a") + 1.4e-15, rel=1e-12)
    assert p.caps["D"] == pytest.approx(capacitors.farads("D"), rel=1e-12)
    assert (p.lag1, p.lag2) == (0.05, 0.04)
