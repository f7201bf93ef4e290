#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stability.py   phase margin of each OTA loop with the phases held
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, measure  # noqa: E402

DECKS = Path("build/benches/stability")
LOOPS = ["integrator_phase1", "integrator_phase2", "integrator_gap", "damped_phase1", "damped_phase2", "damped_gap"]
MAX_OFFSET_V = 0.02
MIN_LOW_GAIN_DB = 60.0


def injection(path):
    """Frequencies and complex v(x), v(y) and the probe current from x to y."""
    if not path.exists():
        raise deck.RunError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 9:
        raise deck.RunError(f"{path} holds {data.shape[1]} columns, not 9")
    vx, vy, current = (data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(3))
    return data[:, 0], (vx, vy, -current)


speed, _, folder = bench.environment()
margins = []
for name in LOOPS:
    work = folder / name
    header, netlist = deck.signoff_files()
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in (("header", header), ("netlist", netlist), ("speed", str(speed))):
        text = text.replace("{" + key + "}", value)
    log = deck.ngspice(text, work)
    offset = re.search(r"output_offset_v = (\S+)", log)
    if not offset:
        raise deck.RunError(f"{name}: no operating point was printed; see {work}/ngspice.log")

    # The loop is only measured about an operating point that holds the output at agnd.
    if abs(float(offset[1])) > MAX_OFFSET_V:
        raise deck.RunError(f"{name}: the OTA output sits {float(offset[1]) * 1e3:.1f} mV from agnd at the operating point")
    freq, first = injection(work / "first")
    _, second = injection(work / "second")
    loop = measure.tian_loop_gain(first, second)
    gain_1k = 20 * np.log10(float(np.interp(1e3, freq, np.abs(loop))))
    if gain_1k < MIN_LOW_GAIN_DB:
        raise deck.RunError(f"{name}: loop gain at 1 kHz is {gain_1k:.1f} dB, under the {MIN_LOW_GAIN_DB:.0f} dB of a defined operating point")
    margin, crossing = measure.phase_margin(freq, loop)
    margins.append(margin)
    bench.report(**{f"{name}_loop_1k_db": gain_1k, f"{name}_crossover_mhz": crossing / 1e6, f"{name}_offset_mv": float(offset[1]) * 1e3,
                    f"{name}_op_fallback": float("Transient op" in log)})
    bench.report(pm_deg=margin)
bench.report(pm_worst_deg=measure.worst(margins))
