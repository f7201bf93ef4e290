# ----------------------------------------------------------------------
# test_deck.py   whole-filter deck helpers and bench checks
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from bakquad import bench, deck

MASTER = 1 / deck.MASTER_HZ


def test_phase_instants_of_both_speeds():
    assert deck.mid_phase(1, 0, 2) == pytest.approx(27 * MASTER)
    assert deck.mid_phase(1, 3, 1) == pytest.approx(30.5 * MASTER)
    assert deck.mid_phase(0, 0, 2) == pytest.approx(MASTER / 4 + 8 * MASTER)
    assert deck.mid_phase(0, 1, 1) - deck.mid_phase(0, 1, 2) == pytest.approx(2 * MASTER)
    assert deck.filter_clock(0) * 4 == deck.filter_clock(1)


def test_step_ceiling_is_the_same_fraction_of_a_period_at_both_speeds():
    assert re.search(r"(?m)^\.tran \S+ \S+ 0 2e-09$", deck.Transient(1, 10).text("h", "c"))
    assert re.search(r"(?m)^\.tran \S+ \S+ 0 8e-09$", deck.Transient(0, 10).text("h", "c"))
    assert re.search(r"(?m)^\.tran \S+ \S+ 0 2e-09$", deck.Transient(0, 10, ceiling_s=2e-9).text("h", "c"))


def test_deck_text_carries_speed_and_loads():
    text = deck.Transient(0, 10).text("h.spice", "c.spice")
    assert "{0*vdd}" in text and ".ic v(xdut.v1)=0.35" in text
    assert "xcl    vout" in text and "xcphi  phi2" in text
    assert "{1*vdd}" in deck.Transient(1, 10).text("h", "c")


def test_tones_in_series_below_the_input():
    assert deck.Transient(1, 3).source_lines() == ["vsig   insrc  0      dc 0.35"]
    one = deck.Transient(1, 3, tone="sin(0 0.1 1e4)").source_lines()
    assert one == ["vsig   insrc  tone   dc 0.35", "vtone  tone   0      sin(0 0.1 1e4)"]
    chain = deck.Transient(1, 3, "sin(0.35 0.1 1e4)", ("sin(0 0.1 2e4)", "pulse(0 1 1u)")).source_lines()
    assert [line.split()[:3] for line in chain] == [["vsig", "insrc", "tone1"], ["vtone1", "tone1", "tone2"],
                                                   ["vtone2", "tone2", "0"]]
    assert chain[-1].endswith("pulse(0 1 1u)")


def test_wrdata_reader(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1e-9, 1.5, 1e-9, 2.5]])
    t, (a, b) = deck.read_wrdata(path, 2)
    assert np.allclose(t, [0, 1e-9]) and np.allclose(b, [2, 2.5])
    with pytest.raises(deck.RunError):
        deck.read_wrdata(path, 3)
    with pytest.raises(deck.RunError):
        deck.read_wrdata(tmp_path / "missing.txt", 2)
    path.write_text("0 1 0\nnot numbers\n")
    with pytest.raises(ValueError):
        deck.read_wrdata(path, 2)


def test_phase2_samples_at_falling_edges():
    t = np.linspace(0, 9.9e-6, 99001)
    phi2 = np.where((t % 1e-6) >= 0.5e-6, 1.2, 0.0)
    vout = t * 1e3
    edges, samples = deck.phase2_samples(t, vout, phi2, 1.2)
    assert np.allclose(edges, np.arange(1, 10) * 1e-6, atol=2e-10)
    assert np.allclose(samples, edges * 1e3, rtol=1e-6)


@pytest.mark.parametrize("corner,volts,passes", [("tt", 4.964e-6 * 19.4e3, True), ("slow_cold", 4.964e-6 * 19.4e3, False),
                                                 ("slow_cold", 3.826e-6 * 19.4e3, True), ("tt", 0.0, False)])
def test_bias_check_against_the_corner_design(monkeypatch, corner, volts, passes):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    t = np.linspace(0, 1e-6, 101)
    if passes:
        assert bench.check_bias(t, np.full(101, volts)) == pytest.approx(volts / 19.4e3)
    else:
        with pytest.raises(deck.RunError):
            bench.check_bias(t, np.full(101, volts))


def test_bias_check_refuses_an_unknown_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(deck.RunError):
        bench.check_bias(np.linspace(0, 1, 11), np.ones(11))


def test_cosim_that_did_not_load_fails(tmp_path, monkeypatch):
    log = "Warning: mismatched XSPICE/co-simulator input counts: 3/0\n"
    done = type("Done", (), {"returncode": 0, "stdout": log, "stderr": ""})()
    monkeypatch.setattr(deck.subprocess, "run", lambda *args, **kwargs: done)
    with pytest.raises(deck.RunError, match="did not load"):
        deck.ngspice("* deck\n.end\n", tmp_path)


def stalling_ngspice(monkeypatch, stall, line):
    """A stand-in for ngspice whose first run stalls with the log stall and
    whose later runs write three points; it records the deck's line that
    matches the pattern line."""
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    seen = []

    def fake(argv, cwd, **kwargs):
        seen.append(re.search(line, (Path(cwd) / "deck.sp").read_text())[0].split()[-1])
        if len(seen) == 1:
            log = stall
        else:
            log = "Transient timepoints = 3\n"
            (Path(cwd) / "wave.txt").write_text("".join(f"{k}e-9 0.35 {k}e-9 1.2 {k}e-9 0.35 {k}e-9 1e-4\n"
                                                        for k in range(3)))
        return type("Done", (), {"returncode": 0, "stdout": log, "stderr": ""})()

    monkeypatch.setattr(deck.subprocess, "run", fake)
    return seen


def test_slow_run_that_stalls_is_run_again_with_the_fast_ceiling(tmp_path, monkeypatch):
    decks = stalling_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, "
                                          "timestep = 1.25e-16: trouble with node clk\n", r"(?m)^\.tran .*$")
    (t, _), _, points = deck.run(deck.Transient(0, 3), tmp_path, "stall")
    assert decks == ["8e-09", "2e-09"]
    assert points == 3 and t.size == 3
    decks.clear()
    with pytest.raises(deck.RunError, match="ngspice failed"):
        deck.run(deck.Transient(1, 3), tmp_path, "fast")
    assert len(decks) == 1


def test_run_that_stalls_as_the_ties_open_is_run_again_with_softer_ties(tmp_path, monkeypatch):
    models = stalling_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 6.11e-13, "
                                           "timestep = 2.5e-21: trouble with node tie1\n", r"(?m)^\.model tie .*$")
    (t, _), _, points = deck.run(deck.Transient(1, 3, held=(0.0, 0.0, 0.0)), tmp_path, "ties")
    assert models == ["roff=1e+18", "roff=1e+12"]
    assert points == 3 and t.size == 3

    # a run that already has the softer ties is not run again
    models.clear()
    with pytest.raises(deck.RunError, match="ngspice failed"):
        deck.run(deck.Transient(1, 3, held=(0.0, 0.0, 0.0), tie_roff=1e12), tmp_path, "soft")
    assert len(models) == 1


RAW = """Title: power-up
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvdd\tvoltage
\t2\txdut.xint.sn\tvoltage
\t3\tn.xdut.xm1.nsg13_lv_nmos#gp\tvoltage
Values:
 0\t0.000000e+00
\t0.0
\t0.0
\t0.0

 1\t3.000000e-06
\t1.14
\t3.51e-01
\t0.2
"""


def test_state_of_the_last_point(tmp_path):
    (tmp_path / "state.raw").write_text(RAW)
    assert deck.read_state(tmp_path / "state.raw") == {"vdd": 1.14, "xdut.xint.sn": 0.351}


def test_garbled_or_missing_state_fails(tmp_path):
    (tmp_path / "state.raw").write_text(RAW.rsplit("\t0.2", 1)[0])
    with pytest.raises(deck.RunError):
        deck.read_state(tmp_path / "state.raw")
    with pytest.raises(deck.RunError):
        deck.read_state(tmp_path / "none.raw")


def test_power_up_holds_reset_and_writes_every_node():
    text = deck.power_up_text(deck.Transient(1, 3), "h.spice", "n.spice", stop=3e-6)
    assert re.search(r"(?m)^\.tran 1n 3\.000000e-06 0 2n uic$", text)
    assert "pwl(0 0 6000.0n 0" in text and "write state.raw" in text and "wrdata" not in text


def test_period_map_has_the_design_poles():
    from bakquad import bench
    values = np.linalg.eigvals(deck.period_map())
    assert values[np.argmax(values.imag)] == pytest.approx(bench.design_pole(), abs=1e-9)


def test_balance_states_of_known_offsets():
    # v1 - agnd = -(1 + Ce/Cb) X2 + (Ce/Cb) Vo, with Ce/Cb = 1/4
    c2, d, plates = deck.balance_states(1e-3, 2e-3, -3e-3)
    assert c2 == pytest.approx(-2.5e-3 - 0.75e-3 - 1e-3)
    assert d == pytest.approx(-5e-3) and plates == pytest.approx(0.5e-3)


def test_held_states_tie_both_otas_and_keep_only_the_plates():
    text = deck.Transient(1, 3, held=(1e-3, -2e-3, 3e-4)).text("h", "n")
    assert "vtie1  tie1   xdut.xint.sn  0.001" in text and "vtie2  tie2   xdut.xdamp.sn -0.002" in text
    ic = [line for line in text.splitlines() if line.startswith(".ic")][0]
    assert "xdut.xint.o1)=0.3503" in ic and "xdut.v1" not in ic and "v(vout)" not in ic
    assert "v(xdut.fullb)={vdd}" in ic
