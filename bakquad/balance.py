# ----------------------------------------------------------------------
# balance.py   charge balance of the offset-compensated integrator
# ----------------------------------------------------------------------
"""Charge bookkeeping of the undamped integrator for an OTA offset x0.

Plates and strays, all to agnd:
    c1   C1a + C1b, plate B switched between agnd and sn
    cs   stray on the switched B plates
    c2   integrating capacitor, out to sn
    cp   offset-exchange capacitor, out to q (q: sn in phase 1, agnd in phase 2)
    cq   stray on q
    ca   each of CA1 (sn to o1) and CA2 (agnd to o2)
    co1  stray on o1 (agnd in phase 1, joined to o2 in phase 2)
    co2  stray on o2 (sn in phase 1, joined to o1 in phase 2)

Phase 2 moves x0 (c1 + cs - ca k) into sn, and phase 1 moves
x0 (cp + cq + ca + co2 (1 - k)) into sn and cp, with k = vm / x0 the share
of the offset that the joined o1/o2 node settles to.
"""

from dataclasses import dataclass

from scipy.optimize import brentq


@dataclass
class Plates:
    c1: float
    c2: float
    cp: float
    cs: float = 0.0
    cq: float = 0.0
    co1: float = 0.0
    co2: float = 0.0


def mid_share(plates, ca):
    """vm / x0 once o1 and o2 are joined in phase 2."""
    return (ca + plates.co2) / (2 * ca + plates.co1 + plates.co2)


def drift(plates, ca):
    """Change of the integrator output per clock period, per volt of offset."""
    k = mid_share(plates, ca)
    phase2 = (plates.c1 + plates.cs - ca * k) / plates.c2
    phase1 = (plates.cp + plates.cq + ca + plates.co2 * (1 - k)) / (plates.c2 + plates.cp)
    return phase2 + phase1


def step(plates, ca):
    """Output step from phase 2 to phase 1, per volt of offset."""
    k = mid_share(plates, ca)
    return (ca * k - plates.c1 - plates.cs) / plates.c2


def ideal_ca(plates):
    """Closed form without strays on o1 and o2."""
    c1, c2, cp = plates.c1 + plates.cs, plates.c2, plates.cp
    if cp <= c2:
        raise ValueError("CP must exceed C2 for a balance to exist")
    return 2 * (c1 * (c2 + cp) + c2 * (cp + plates.cq)) / (cp - c2)


def balanced_ca(plates):
    """CA that nulls the drift, strays on o1 and o2 included."""
    guess = ideal_ca(plates)
    return brentq(lambda ca: drift(plates, ca), 0.2 * guess, 20 * guess)


def output_offset_per_offset(plates, ca, c1b):
    """Filter output offset per volt of OTA1 offset: the loop makes vout
    return the drift through C1b."""
    return drift(plates, ca) * plates.c2 / c1b
