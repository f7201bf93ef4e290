#!/usr/bin/env python3
# ----------------------------------------------------------------------
# notch_check.py   a tone at the notch that the notch bench reports
# ----------------------------------------------------------------------
"""The notch bench's run, then a long run of one tone at exactly the notch
frequency it reports, stopped for free ringing at the end as in the notch
bench. That tone's rejection, fitted beside the ringing with the pole
fitted, must agree with the reported depth. Outside CI (make notch-check)."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, biquad, deck, measure, notch  # noqa: E402

CYCLES = 100

speed, vdd, folder = bench.environment()
flank = notch.flank_run(speed, vdd, folder)

# one tone at the reported notch, then free ringing
fclk = deck.filter_clock(speed)
tone = flank["notch_hz"] / fclk
stop = notch.SETTLE + CYCLES
vin, tones, start = notch.schedule(speed, [tone * fclk], [stop])
record = [(notch.SETTLE, stop, tone), (stop + notch.STOP_GAP, stop + notch.STOP_GAP + notch.FREE, None)]
run = deck.Transient(speed, record[-1][1] + 1, vin, tones, save=("vout", "phi2", "insrc", "xdut." + bench.BIAS_NODE),
                     xtrtol=deck.XTRTOL)
(t, (vout, phi2, source, vnr, _)), seconds, points = deck.run(run, folder, "at_notch")
bench.check_bias(t, vnr)
falls = notch.phase2_record(t, phi2, vdd, speed, start, record[-1][1])
y, u = measure.sample(t, vout, falls), measure.sample(t, source, falls)

(into,), _ = measure.segment_phasors(u, record)
(fitted,), pole = measure.segment_phasors(y, record, bench.design_pole(), notch.HARMONICS, notch.DRIFT, fit_pole=True)
(fixed,), _ = measure.segment_phasors(y, record, bench.design_pole(), notch.HARMONICS, notch.DRIFT)
dc = abs(biquad.dc_gain())
check_db = 20 * np.log10(dc / abs(fitted / into))

bench.report(**{name: value for name, value in flank.items() if name not in ("cpu_s", "points")},
             check_db=check_db, check_design_pole_db=20 * np.log10(dc / abs(fixed / into)),
             check_pole_shift_pct=(np.angle(pole) / np.angle(bench.design_pole()) - 1) * 100,
             agreement_db=check_db - flank["depth_db"], flank_cpu_s=flank["cpu_s"],
             cpu_s=flank["cpu_s"] + seconds, points=flank["points"] + points)
