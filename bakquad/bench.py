# ----------------------------------------------------------------------
# bench.py   shared set-up of the whole-filter command benches
# ----------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from bakquad import biquad, deck

# Bias core current, read as the drop on its rppd over the resistor's
# typical value, with its design value at each corner
BIAS_NODE = "xbias.nr"
BIAS_OHMS = 19.4e3
BIAS_DESIGN_A = {"tt": 4.964e-6, "slow_cold": 3.826e-6, "fast_hot": 6.478e-6,
                 # corner crossings, outside CI (benches/crossings.toml)
                 "slow_hot_low": 5.716e-6, "slow_cold_high": 3.995e-6, "fast_hot_low": 6.274e-6,
                 "fast_slow_passives": 6.201e-6, "slow_fast_passives": 3.988e-6}
BIAS_TOLERANCE = 0.20


def environment():
    """Speed, supply and run folder that signoff hands to a command."""
    try:
        return int(float(os.environ["SIGNOFF_SPEED"])), float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise deck.RunError(f"{missing} is not set: run this bench through signoff") from None


def design_pole():
    """Pole of the unit-count design, per filter clock period."""
    _, denominator = biquad.coefficients()
    roots = np.roots(denominator / denominator[0])
    return roots[np.argmax(roots.imag)]


def check_bias(t, vnr):
    """The bias current at the end of a run must lie within 20 % of its design value."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BIAS_DESIGN_A:
        raise deck.RunError(f"no design bias current for corner {corner!r}")
    current = float(np.mean(vnr[t > t[-1] * 0.95])) / BIAS_OHMS
    design = BIAS_DESIGN_A[corner]
    if abs(current / design - 1) > BIAS_TOLERANCE:
        raise deck.RunError(f"bias current {current * 1e6:.2f} uA at the end of the run, design {design * 1e6:.2f} uA")
    return current


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
