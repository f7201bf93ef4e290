# ----------------------------------------------------------------------
# test_openloop.py   open-loop decks split by cause, known answers
# ----------------------------------------------------------------------
import numpy as np
import pytest

from bakquad import deck, openloop
from bakquad.openloop import Split

PERIOD = 1 / 5.12e6
NS = 1e-9


def deck_text(**split):
    return openloop.text("h.spice", "n.spice", 1, damped=True, split=Split(**split))


# deck options
def test_paths_kept_apart_by_the_split():
    text = deck_text(own_clocks=True, own_agnd=True, own_v1=True, source_ohm=0)
    assert "xgend  ck p1d p1bd p1ed p1ebd p2d p2bd p2ed p2ebd phi2d vdd 0 clkgen" in text
    assert "xdamp  agndd v1d vd agndd vbp vbn full fullb p1d p1bd p1ed p1ebd p2d p2bd p2ed p2ebd vdd 0 damped" in text
    assert "ragd   agdsrc   agndd  100" in text and "rv1d   v1dsrc   v1d    100" in text
    assert "xsload v1 ld p2 p2b" in text and "xint   agnd agnd v1" in text and "rin" not in text
    assert "v(p1d)=0 v(p1ed)=0 v(p2d)={vdd}" in text


def test_shared_paths_and_the_input_source():
    text = deck_text(source_ohm=1e3)
    assert "xdamp  vin v1 vd agnd vbp vbn full fullb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 damped" in text
    assert "vsig   insrc    0      0.35" in text and "rin    insrc    vin    1000" in text
    assert "xint   vin agnd v1" in text and "xsload" not in text and "xgend" not in text
    on_agnd = deck_text(source_ohm=0, agnd_ohm=1)
    assert "xdamp  agnd v1 vd agnd" in on_agnd and "xint   agnd agnd v1" in on_agnd
    assert "rag    agsrc    agnd   1\n" in on_agnd


# read instants and the drift
def waves(drift, steps, cycles=12):
    """Synthetic run: p2e falls at a quarter period into each period, p2
    1 ns and phi2 1.2 ns after it; v1 moves by drift once a period; vd
    steps by each of steps at 0.2, 0.8 and 1.15 ns after p2e's fall and
    returns half a period later."""
    t = np.arange(0, (cycles + 0.75) * PERIOD, 0.01 * NS)
    phase = (t - PERIOD / 4) % PERIOD
    since = np.where(phase < PERIOD / 2, phase, -1.0)
    p2e = np.where((since >= 0) & (since < PERIOD / 2 - 3 * NS), 0.0, 1.2)
    p2 = np.where((since >= 1 * NS) & (since < PERIOD / 2 - 3 * NS), 0.0, 1.2)
    phi2 = np.where((since >= 1.2 * NS) & (since < PERIOD / 2 - 3 * NS), 0.0, 1.2)
    v1 = 0.35 + drift * np.floor((t + PERIOD / 4) / PERIOD)
    vd = 0.35 + sum(step * ((since >= at * NS) & (since < PERIOD / 2)) for step, at in zip(steps, (0.2, 0.8, 1.15)))
    return t, [v1, phi2, p2e, p2, np.full_like(t, 0.35), vd]


def write_run(work, columns):
    t, values = columns
    np.savetxt(work / "wave.txt", np.column_stack([column for value in values for column in (t, value)]))


def test_split_run_reads_the_drift_and_each_step(tmp_path, monkeypatch):
    def fake(text, work):
        work.mkdir(parents=True, exist_ok=True)
        write_run(work, waves(-40e-6, (1e-4, -3e-4, -2e-4)))
        return "Transient timepoints = 1234\n"
    monkeypatch.setattr(deck, "ngspice", fake)
    found = openloop.split_run(tmp_path / "run", 1, 1.2, ("h", "n"))
    assert found["drift"] == pytest.approx(-40e-6, rel=1e-6)
    assert found["reads"]["between"] == pytest.approx(1e-4, abs=1e-9)
    assert found["reads"]["after_p2"] == pytest.approx(-2e-4, abs=1e-9)
    assert found["reads"]["phi2"] == pytest.approx(-4e-4, abs=1e-9)
    assert found["sn"] == pytest.approx(0.35) and found["points"] == 1234


def test_instants_in_order():
    t, (v1, phi2, p2e, p2, sn, vd) = waves(0.0, (0, 0, 0))
    found = openloop.read_instants(t, phi2, p2e, p2, 1.2, PERIOD)
    start = found["quiet"] + NS
    assert np.allclose(found["between"] - start, 0.5 * NS, atol=0.02 * NS)
    assert np.allclose(found["after_p2"] - start, 1.1 * NS, atol=0.02 * NS)
    assert np.allclose(found["phi2"] - start, 1.2 * NS, atol=0.02 * NS)
    with pytest.raises(deck.RunError):
        openloop.read_instants(t, phi2, p2, p2e, 1.2, PERIOD)


def test_phi2_ahead_of_p2e_is_paired_with_it():
    t, (v1, phi2, p2e, p2, sn, vd) = waves(0.0, (0, 0, 0))
    # phi2 falling 0.1 ns before p2e, as the clock generator now gives it
    early = np.interp(t + 1.3 * NS, t, phi2)
    found = openloop.read_instants(t, early, p2e, p2, 1.2, PERIOD)
    start = found["quiet"] + NS
    assert np.allclose(found["phi2"] - start, -0.1 * NS, atol=0.02 * NS)
    assert np.allclose(found["after_p2"] - start, 1.1 * NS, atol=0.02 * NS)


def test_a_run_without_its_waves_or_points_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ngspice", lambda text, work: "Transient timepoints = 10\n")
    with pytest.raises(deck.RunError):
        openloop.split_run(tmp_path / "run", 1, 1.2, ("h", "n"))

    def pointless(text, work):
        work.mkdir(parents=True, exist_ok=True)
        write_run(work, waves(0.0, (0, 0, 0)))
        return "done\n"
    monkeypatch.setattr(deck, "ngspice", pointless)
    with pytest.raises(deck.RunError):
        openloop.split_run(tmp_path / "other", 1, 1.2, ("h", "n"))


def test_output_offset_of_a_drift():
    # 1 uV a period on C2 of 39 units, returned through C1b of 2
    assert openloop.output_mv(1e-6) == pytest.approx(39 / 2 * 1e-3, rel=1e-12)


# OTA1's offset
def test_offset_is_read_with_its_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "ngspice", lambda text, work: "ota_offset_mv = -0.74189\n")
    offset, _ = openloop.ota_offset(tmp_path, 1, ("h", "n"))
    assert offset == pytest.approx(-0.74189e-3)
    text = openloop.OFFSET_DECK.format(header="h", netlist="n", agnd=0.35, full=0, fullb=1)
    assert "xota   ref out out vbp" in text and "(v(out) - v(ref))" in text


@pytest.mark.parametrize("log", ["", "Warning: Dynamic gmin stepping failed\nota_offset_mv = 0.1\n",
                                 "ota_offset_mv = 0.1\nota_offset_mv = 0.2\n"])
def test_offset_without_an_operating_point_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(deck, "ngspice", lambda text, work: log)
    with pytest.raises(deck.RunError):
        openloop.ota_offset(tmp_path, 1, ("h", "n"))
