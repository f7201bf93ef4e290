#!/usr/bin/env python3
# ----------------------------------------------------------------------
# balance.py   output offset per volt of OTA1 offset at the drawn CA
# ----------------------------------------------------------------------
"""The undamped integrator runs open loop with both inputs at agnd and a
known offset forced at OTA1's reference input. The drift of its output
per cycle, taken between +X0 and -X0 so that charge injection drops out,
gives the filter's output offset per volt of OTA1 offset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, capacitors, deck, openloop  # noqa: E402

FORCED_V = 5e-3

# 12 periods, the drift fitted from the fifth phi2 fall on: on the 24-period
# runs of the 5bcce73 CI, a fit from the fifth to the twelfth fall in place
# of the seventh to the 24th moved the figures by 0.0004 mV/mV and 0.0004 fC
# or less (design notes 2.17)
CYCLES = 12
SETTLE = 4

# Output offset per volt of OTA1 offset for one unit more of CA, from
# the sweep at tt and speed 1 (doc/integrator.rst, section 4)
GAIN_PER_UNIT = -0.135

speed, vdd, folder = bench.environment()
slopes, cpu, points = {}, 0.0, 0
for sign, name in ((1, "plus"), (-1, "minus")):
    slope, seconds, count = openloop.drift(folder / name, speed, vdd, deck.AGND + sign * FORCED_V, CYCLES, SETTLE)
    slopes[name] = slope
    cpu, points = cpu + seconds, points + count
gain = (slopes["plus"] - slopes["minus"]) / (2 * FORCED_V) * capacitors.COUNTS["C2"] / capacitors.COUNTS["C1b"]
injected = openloop.charge((slopes["plus"] + slopes["minus"]) / 2)
bench.report(offset_gain=gain, ca_null_units=capacitors.COUNTS["CA"] - gain / GAIN_PER_UNIT,
             q_fc=injected * 1e15, cpu_s=cpu, points=points)
