# ----------------------------------------------------------------------
# loop.py   phase margin of one held OTA loop
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from bakquad import deck, measure

MAX_OFFSET_V = 0.02
MIN_LOW_GAIN_DB = 60.0


def injection(path):
    """Frequencies and complex v(x), v(y) and the probe current from x to y."""
    path = Path(path)
    if not path.exists():
        raise deck.RunError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 9 or data.shape[0] < 3:
        raise deck.RunError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not 9 and 3 or more")
    vx, vy, current = (data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(3))
    return data[:, 0], (vx, vy, -current)


def margin(text, work, name):
    """Run one loop deck with a Tian probe and return its phase margin (deg),
    crossover (Hz), loop gain at 1 kHz (dB), output offset (V) and log."""
    log = deck.ngspice(text, work)
    offset = re.search(r"output_offset_v = (\S+)", log)
    if not offset:
        raise deck.RunError(f"{name}: no operating point was printed; see {work}/ngspice.log")

    # The loop is only measured about an operating point that holds the output at agnd.
    if abs(float(offset[1])) > MAX_OFFSET_V:
        raise deck.RunError(f"{name}: the OTA output sits {float(offset[1]) * 1e3:.1f} mV from agnd at the operating point")
    freq, first = injection(Path(work) / "first")
    _, second = injection(Path(work) / "second")
    loop = measure.tian_loop_gain(first, second)
    gain_1k = 20 * np.log10(float(np.interp(1e3, freq, np.abs(loop))))
    if not np.isfinite(gain_1k) or gain_1k < MIN_LOW_GAIN_DB:
        raise deck.RunError(f"{name}: loop gain at 1 kHz is {gain_1k:.1f} dB, under the {MIN_LOW_GAIN_DB:.0f} dB of a defined operating point")
    phase_margin, crossing = measure.phase_margin(freq, loop)
    return phase_margin, crossing, gain_1k, float(offset[1]), log
