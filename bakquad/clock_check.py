# ----------------------------------------------------------------------
# clock_check.py   clock controller sequence checks on waveforms
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from bakquad import measure

FAST_DELAY_CYCLES = (16.0, 20.0)   # full to first fast ck: 16 counts, synchroniser and select
FULL_RISE_CYCLES  = 4.0            # speed to full, two-flop synchroniser
INTERVAL_TOLERANCE = 0.02
SHORTEST_PULSE    = 0.4            # of a master period
COMPLEMENT_NS     = 1.0            # longest time full and fullb may agree


@dataclass
class Sequence:
    period: float          # master clock period (s)
    reset_release: float
    speed_up: float
    speed_down: float


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)


def intervals_near(edges, expected, tolerance=INTERVAL_TOLERANCE):
    return edges.size >= 2 and bool(np.all(np.abs(np.diff(edges) / expected - 1) <= tolerance))


def check(t, ck, full, fullb, vdd, sequence):
    """Checks reset, both clock rates, the order of the mode change and
    the complement of full. Garbled waveforms raise MeasureError."""
    t, ck, full, fullb = measure._series(t, ck, full, fullb)
    period = sequence.period
    result = Result()
    half = vdd / 2

    # levels held in reset
    held = (t > 0.1 * sequence.reset_release) & (t < sequence.reset_release - 10e-9)
    if held.sum() < 2:
        raise measure.MeasureError("the run holds no samples during reset")
    result.expect(ck[held].max() < 0.1 * vdd, "ck is not held low in reset")
    result.expect(full[held].max() < 0.1 * vdd, "full is not held low in reset")
    result.expect(fullb[held].min() > 0.9 * vdd, "fullb is not held high in reset")

    # full bias up, then the fast clock
    rises = measure.crossings(t, ck, half, falling=False)
    falls = measure.crossings(t, ck, half, falling=True)
    full_up = measure.crossings(t, full, half, falling=False)
    full_down = measure.crossings(t, full, half, falling=True)
    if rises.size < 4 or full_up.size == 0 or full_down.size == 0:
        result.failures.append(f"ck rose {rises.size} times, full rose {full_up.size} and fell {full_down.size} times")
        result.figures["errors"] = len(result.failures)
        return result
    result.expect(full_up.size == 1 and full_down.size == 1,
                  f"full rose {full_up.size} times and fell {full_down.size} times")

    short = np.diff(rises) < 1.5 * period
    if not short.any():
        result.failures.append("ck never ran at the master rate")
        result.figures["errors"] = len(result.failures)
        return result
    first_fast = rises[np.argmax(short)]
    last_fast = rises[1:][short][-1]
    full_rise_cycles = (full_up[0] - sequence.speed_up) / period
    fast_delay = (first_fast - full_up[0]) / period
    result.figures["full_rise_cycles"] = full_rise_cycles
    result.figures["fast_delay_cycles"] = fast_delay
    result.expect(0 < full_rise_cycles <= FULL_RISE_CYCLES,
                  f"full rose {full_rise_cycles:.2f} master periods after speed")
    low, high = FAST_DELAY_CYCLES
    result.expect(low <= fast_delay <= high, f"ck went fast {fast_delay:.2f} master periods after full")

    # rates in each mode
    slow_before = rises[(rises > sequence.reset_release) & (rises < first_fast)]
    fast = rises[(rises >= first_fast) & (rises <= last_fast)]
    slow_after = rises[rises > full_down[0]]
    result.expect(intervals_near(slow_before, 4 * period), "ck is not clk/4 before the speed change")
    result.expect(intervals_near(fast, period), "ck is not clk in fast mode")
    result.expect(intervals_near(slow_after, 4 * period), "ck is not clk/4 after the return to slow")

    # back to slow: ck slows before full falls
    full_after_ns = (full_down[0] - last_fast) * 1e9
    result.figures["full_fall_after_fast_ns"] = full_after_ns
    result.expect(full_down[0] > sequence.speed_down, "full fell before speed did")
    result.expect(full_after_ns > 0, "full fell while ck still ran fast")

    # no short pulse on ck
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges > sequence.reset_release]
    shortest = np.diff(edges).min() / period
    result.figures["shortest_pulse_periods"] = shortest
    result.expect(shortest >= SHORTEST_PULSE, f"a ck pulse lasts {shortest:.3f} master periods")

    # fullb is the complement of full
    agree = (full > half) == (fullb > half)
    agree_time = float(np.sum(np.diff(t)[agree[:-1]]))
    transitions = full_up.size + full_down.size
    result.figures["complement_ns"] = agree_time * 1e9 / transitions
    result.expect(agree_time <= COMPLEMENT_NS * 1e-9 * transitions, "fullb is not the complement of full")

    # swing of ck
    running = t > sequence.reset_release
    result.figures["ck_high_v"] = float(ck[running].max())
    result.figures["ck_low_v"] = float(ck[running].min())
    result.expect(ck[running].max() > 0.9 * vdd and ck[running].min() < 0.1 * vdd, "ck does not swing rail to rail")

    result.figures["errors"] = len(result.failures)
    return result
