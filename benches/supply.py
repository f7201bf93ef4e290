#!/usr/bin/env python3
# ----------------------------------------------------------------------
# supply.py   steady-state supply current of the whole filter
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck  # noqa: E402

CYCLES = 12
AVERAGED = 8

speed, vdd, folder = bench.environment()
run = deck.Transient(speed, CYCLES, save=("vout", "phi2", "xdut." + bench.BIAS_NODE), reltol=1e-3,
                     xtrtol=deck.XTRTOL)
(t, (vout, phi2, vnr, idd)), seconds, points = deck.run(run, folder, "supply")
bias = bench.check_bias(t, vnr)

# whole clock periods at the end of the run
start, stop = deck.mid_phase(speed, CYCLES - AVERAGED, 2), deck.mid_phase(speed, CYCLES, 2)
inside = (t >= start) & (t <= stop)
if inside.sum() < 10:
    raise deck.RunError("too few points in the averaging window")
current = -np.trapezoid(idd[inside], t[inside]) / (t[inside][-1] - t[inside][0])
bench.report(idd_ma=current * 1e3, ibias_ua=bias * 1e6, cpu_s=seconds, points=points)
