# ----------------------------------------------------------------------
# test_clock_check.py   known sequences for the clock controller checks
# ----------------------------------------------------------------------
import numpy as np
import pytest

from bakquad import clock_check, measure

PERIOD = 195.3125e-9
VDD = 1.2
SEQUENCE = clock_check.Sequence(period=PERIOD, reset_release=300e-9, speed_up=2.0e-6, speed_down=7.0e-6)


def first_slow_low(cycle, start):
    """First whole master cycle from cycle on that ends a low half of the slow clock."""
    cycle = int(np.ceil(cycle))
    while (cycle - start) % 4 != 3:
        cycle += 1
    return cycle


def controller(fast_delay=16, full_down_cycles=2.5, glitch=False, fullb_follows=False):
    """Ideal waveforms of a controller that starts slow, goes fast and returns."""
    t = np.arange(0, 11e-6, 0.1e-9)
    cycle = t / PERIOD

    # slow clock from the first rising edge after reset, high for two periods
    start = 2 + np.ceil(SEQUENCE.reset_release / PERIOD)
    slow = ((cycle - start) % 4 < 2) & (cycle >= start)

    full_up = SEQUENCE.speed_up / PERIOD + 2.5
    fast_from = first_slow_low(full_up + fast_delay, start)
    fast_to = first_slow_low(SEQUENCE.speed_down / PERIOD + 3, start)
    fast = (cycle % 1) < 0.5
    ck = np.where((cycle >= fast_from) & (cycle < fast_to), fast, slow)
    if glitch:
        ck = ck | ((cycle >= fast_to + 0.6) & (cycle < fast_to + 0.63))

    full = (cycle >= full_up) & (cycle < fast_to + full_down_cycles)
    fullb = full if fullb_follows else ~full
    return t, ck * VDD, full * VDD, fullb * VDD, fast_from - full_up


def test_good_sequence_passes():
    t, ck, full, fullb, delay = controller()
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert result.failures == []
    assert result.figures["errors"] == 0
    assert result.figures["fast_delay_cycles"] == pytest.approx(delay, abs=0.01)
    assert 16 <= result.figures["fast_delay_cycles"] < 19
    assert result.figures["full_rise_cycles"] == pytest.approx(2.5, abs=0.01)
    assert result.figures["shortest_pulse_periods"] == pytest.approx(0.5, abs=0.01)


def test_fast_clock_too_early_fails():
    t, ck, full, fullb, _ = controller(fast_delay=8)
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert result.figures["fast_delay_cycles"] < 12
    assert any("went fast" in failure for failure in result.failures)


def test_short_pulse_fails():
    t, ck, full, fullb, _ = controller(glitch=True)
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert result.figures["shortest_pulse_periods"] < 0.1
    assert result.figures["errors"] >= 1


def test_full_falling_while_fast_fails():
    t, ck, full, fullb, _ = controller(full_down_cycles=-2.0)
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert result.figures["full_fall_after_fast_ns"] < 0
    assert any("still ran fast" in failure for failure in result.failures)


def test_fullb_equal_to_full_fails():
    t, ck, full, fullb, _ = controller(fullb_follows=True)
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert any("complement" in failure for failure in result.failures)


def test_ck_held_high_in_reset_fails():
    t, ck, full, fullb, _ = controller()
    ck = np.where(t < SEQUENCE.reset_release, VDD, ck)
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert "ck is not held low in reset" in result.failures


def test_clock_that_never_goes_fast_fails():
    t, ck, full, fullb, _ = controller(fast_delay=400)
    result = clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
    assert result.figures["errors"] >= 1


@pytest.mark.parametrize("damage", ["nan", "short", "empty"])
def test_garbled_waveforms_fail(damage):
    t, ck, full, fullb, _ = controller()
    if damage == "nan":
        ck = ck.copy()
        ck[100] = np.nan
    elif damage == "short":
        ck = ck[:-5]
    else:
        t, ck, full, fullb = (np.array([]),) * 4
    with pytest.raises(measure.MeasureError):
        clock_check.check(t, ck, full, fullb, VDD, SEQUENCE)
