# ----------------------------------------------------------------------
# model.py   phase-by-phase charge model of the biquad
# ----------------------------------------------------------------------
"""Charge conservation on each summing node at the start of each phase,
with the plate names of the integrator's design note. Every voltage is
taken from agnd. OTA1 holds sn at X0 - v1 / A1 and OTA2 holds the damped
integrator's summing node at X0d - vout / A2.

Phase 1 (undamped): C2, CP's plate q, CA1's sn plate and CA2's plate o2
on sn; C1a and C1b discharged; o1 at agnd.
Phase 2 (undamped): C2, the B plates of C1a (A on vin) and C1b (A on
vout) and CA1 on sn; q at agnd; o1 and o2 joined as m.
Phase 1 (damped): Cb (A plate to agnd) and Ce (A plate on vout) join the
summing node through their shared plate x.
Phase 2 (damped): x and Ce's A plate at agnd, Cb's A plate on v1.
Ci joins vin to the damped summing node in both phases.

A charge q1 enters sn at the start of phase 1 and q2 at the start of
phase 2. A phase settles as exp(-time / tau) from its first value. The
end of phase 2 here is the instant C1b's plate leaves sn (p2e falls); the
next stage reads vout when phi2 falls, read_step later, as the damped
integrator's own switches open.

OTA2 follows the continuous input through Ci a lag behind: vout is the
island's balance for vin one lag earlier, and the damped summing node
holds the charge that this leaves, Ci (vin now - vin then) over the
island. When x leaves the node at the end of phase 1, Cb and Ce carry
their share of it away to agnd.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from bakquad import capacitors, measure


# ======================================================================
# Parameters
# ======================================================================
@dataclass
class Parameters:
    caps: dict = field(default_factory=lambda: {name: capacitors.farads(name) for name in capacitors.COUNTS})
    cs: float = 0.0           # stray on the B plates of C1
    cq: float = 0.0           # stray on q
    co1: float = 0.0          # stray on o1
    co2: float = 0.0          # stray on o2
    a1: float = np.inf        # OTA1 gain
    a2: float = np.inf        # OTA2 gain
    x0: float = 0.0           # OTA1 offset
    x0d: float = 0.0          # OTA2 offset
    q1: float = 0.0           # charge into sn at the start of phase 1
    q2: float = 0.0           # charge into sn at the start of phase 2
    settle1: float = 0.0      # exp(-time / tau) left of each phase's step
    settle2: float = 0.0
    gain_slope: float = 0.0   # relative fall of A per volt squared of output
    gain_tilt: float = 0.0    # relative fall of A per volt of output
    read_step: float = 0.0    # vout's move from C1b's sampling to the instant the output is read
    lag1: float = 0.0         # OTA2's lag behind vin through Ci in phase 1, periods
    lag2: float = 0.0         # the same in phase 2


def ideal(caps):
    """Parameters with every non-ideal term at zero, for a capacitor set."""
    return Parameters(caps=dict(caps))


def _gain(gain, output, slope, tilt=0.0):
    """A0 / A = 1 + tilt v + slope v^2 at an output v from agnd."""
    return gain / (1 + tilt * output + slope * output * output) if np.isfinite(gain) else gain


def _follows(gain, output, offset, slope=0.0, tilt=0.0):
    """Summing-node voltage that an OTA of finite gain leaves."""
    gain = _gain(gain, output, slope, tilt)
    return offset - (output / gain if np.isfinite(gain) else 0.0)


# ======================================================================
# State and phases
# ======================================================================
@dataclass
class State:
    v1: float = 0.0     # undamped output
    sn: float = 0.0     # undamped summing node
    m: float = 0.0      # o1 and o2, joined in phase 2
    vout: float = 0.0   # damped output
    snd: float = 0.0    # damped summing node
    ab: float = 0.0     # Cb's A plate, on v1 in phase 2
    vin: float = 0.0    # input at the end of the phase


def _solve_output(charge, load, gain, offset, slope, start, settle, tilt=0.0):
    """Output that balances the island's charge: charge = load (sn) - C v,
    written as a function of the output through the OTA. Settles from start."""
    # sn = offset - v / A; island: total * sn - coupling * v = charge
    total, coupling = load
    output = start
    for _ in range(4):
        inverse = 1 / _gain(gain, output, slope, tilt) if np.isfinite(gain) else 0.0
        output = (total * offset - charge) / (coupling + total * inverse)
    return output + settle * (start - output)


def phase1(state, vin, p, lagged=None):
    """Start of phase 1: CP's plate q and CA2's plate o2 join sn; Cb and Ce
    join the damped node. lagged is vin one lag1 earlier (vin without it)."""
    c = p.caps
    ca = c["CA"]

    # undamped: charge carried from phase 2
    carried = (c["C2"] * (state.sn - state.v1) - c["CP"] * state.v1 + ca * (state.sn - state.m)
               + (ca + p.co2) * state.m + p.q1)
    total = c["C2"] + c["CP"] + p.cq + 2 * ca + p.co2
    coupling = c["C2"] + c["CP"]
    v1 = _solve_output(carried, (total, coupling), p.a1, p.x0, p.gain_slope, state.v1, p.settle1, p.gain_tilt)
    sn = _follows(p.a1, v1, p.x0, p.gain_slope, p.gain_tilt)

    # damped: x and Cb, Ce join; Ci follows vin a lag behind
    lagged = vin if lagged is None else lagged
    carried_d = c["D"] * (state.snd - state.vout) + c["Ci"] * (state.snd - state.vin) - c["Cb"] * state.ab
    load_d = (c["D"] + c["Ci"] + c["Cb"] + c["Ce"], c["D"] + c["Ce"])
    vout = _solve_output(carried_d + c["Ci"] * lagged, load_d, p.a2, p.x0d, p.gain_slope, state.vout, p.settle1,
                         p.gain_tilt)
    snd = _follows(p.a2, vout, p.x0d, p.gain_slope, p.gain_tilt) + c["Ci"] * (vin - lagged) / load_d[0]
    return State(v1=v1, sn=sn, m=0.0, vout=vout, snd=snd, ab=0.0, vin=vin)


def phase2(state, vin, p, lagged=None):
    """Start of phase 2: the damped output moves with vin through Ci, then
    C1a and C1b join sn and o1, o2 join as m. lagged is vin one lag2 earlier."""
    c = p.caps
    ca = c["CA"]

    # damped: x leaves with Cb's and Ce's charge, only D and Ci on its node
    lagged = vin if lagged is None else lagged
    carried_d = c["D"] * (state.snd - state.vout) + c["Ci"] * (state.snd - state.vin)
    load_d = (c["D"] + c["Ci"], c["D"])
    vout = _solve_output(carried_d + c["Ci"] * lagged, load_d, p.a2, p.x0d, p.gain_slope, state.vout, p.settle2,
                         p.gain_tilt)
    snd = _follows(p.a2, vout, p.x0d, p.gain_slope, p.gain_tilt) + c["Ci"] * (vin - lagged) / load_d[0]

    # o1 (at agnd) and o2 (at sn) join: CA1 (o1 to sn) and CA2 (o2 to agnd)
    # undamped: B plates join at zero charge, q leaves at agnd
    carried = c["C2"] * (state.sn - state.v1) + ca * state.sn + p.q2
    carried_m = -ca * state.sn + (ca + p.co2) * state.sn
    # unknowns v1, m with sn = x0 - v1 / A1:
    #   (C2 + C1 + Cs + CA) sn - C2 v1 - CA m = carried + C1a vin + C1b vout
    #   -CA sn + (2 CA + Co1 + Co2) m = carried_m
    c1 = c["C1a"] + c["C1b"]
    total = c["C2"] + c1 + p.cs + ca
    drive = carried + c["C1a"] * vin + c["C1b"] * vout
    node_m = 2 * ca + p.co1 + p.co2
    # eliminate m: m = (carried_m + CA sn) / node_m
    total_eff = total - ca * ca / node_m
    drive_eff = drive + ca * carried_m / node_m
    v1 = _solve_output(drive_eff, (total_eff, c["C2"]), p.a1, p.x0, p.gain_slope, state.v1, p.settle2, p.gain_tilt)
    sn = _follows(p.a1, v1, p.x0, p.gain_slope, p.gain_tilt)
    m = (carried_m + ca * sn) / node_m
    return State(v1=v1, sn=sn, m=m, vout=vout, snd=snd, ab=v1, vin=vin)


# ======================================================================
# Runs
# ======================================================================
def run(p, vin_phase1, vin_phase2, state=None, lagged=None):
    """vout where it is read at the end of each phase 2, for input samples
    at the ends of phases 1 and 2 (and, as lagged, one lag earlier), with
    the final state."""
    state = state or State(sn=p.x0, snd=p.x0d)
    lagged = lagged or (vin_phase1, vin_phase2)
    out = np.empty(len(vin_phase2))
    for n, values in enumerate(zip(vin_phase1, vin_phase2, *lagged)):
        first, second, first_lagged, second_lagged = values
        state = phase1(state, first, p, first_lagged)
        state = phase2(state, second, p, second_lagged)
        out[n] = state.vout + p.read_step
    return out, state


def offset(p, periods=2000):
    """Output offset: vout at the end of phase 2 once the loop has settled."""
    zeros = np.zeros(periods)
    out, _ = run(p, zeros, zeros)
    return float(np.mean(out[-50:]))


def response(p, cycles_per_sample, held=False):
    """Complex gain at phase-2 ends for a continuous tone, from one period's
    linear map, or for an input that steps at each phase-2 end and is held.
    Offsets, charges, the gain's output dependence and the settling of
    each phase's step are left out; OTA2's lag is kept."""
    # The step's single-pole remainder is left out: it moves the notch down
    # where the transistors' notch moves up with slower OTAs (Product model, section 3).
    quiet = replace(p, x0=0.0, x0d=0.0, q1=0.0, q2=0.0, gain_slope=0.0, gain_tilt=0.0, settle1=0.0, settle2=0.0)
    names = ("v1", "sn", "m", "vout", "snd", "ab", "vin")

    def period(vector, inputs=(0.0, 0.0, 0.0, 0.0)):
        first, second, first_lagged, second_lagged = inputs
        state = State(**dict(zip(names, vector)))
        state = phase2(phase1(state, first, quiet, first_lagged), second, quiet, second_lagged)
        return np.array([getattr(state, name) for name in names])

    size = len(names)
    base = np.zeros(size)
    matrix = np.column_stack([period(np.eye(size)[i]) for i in range(size)])
    # input at each phase's end, and one lag earlier as OTA2 follows it
    from_inputs = [period(base, np.eye(4)[i]) for i in range(4)]
    result = []
    for f in np.atleast_1d(cycles_per_sample):
        z = np.exp(2j * np.pi * f)
        delays = (0, 0, 0, 0) if held else (0.5, 0, 0.5 + p.lag1, p.lag2)
        drive = sum(column * z ** -delay for column, delay in zip(from_inputs, delays))
        state = np.linalg.solve(z * np.eye(size) - matrix, z * drive)
        result.append(state[names.index("vout")])
    result = np.array(result)
    return result if np.ndim(cycles_per_sample) else complex(result[0])


def notch(p, guess=1 / 75.3, held=False):
    """Notch as a fraction of the clock."""
    return measure.response_notch(lambda f: response(p, f, held), guess)


def thd(p, amplitude, cycles_per_sample, periods=8192, record=2048, harmonics=5):
    """THD (dB) of vout at phase-2 ends for a continuous tone of the given
    amplitude (volts from agnd), from a long record: the first periods
    let the poles' ringing die, and the last record samples are fitted
    with the tone and its harmonics beside a constant."""
    n = np.arange(periods)

    def tone(delay):
        return amplitude * np.cos(2 * np.pi * cycles_per_sample * (n - delay))

    # the input is sampled at the end of phase 1, half a period before phase 2 ends
    out, _ = run(p, tone(0.5), tone(0.0), lagged=(tone(0.5 + p.lag1), tone(p.lag2)))
    return measure.thd_db(out[-record:], cycles_per_sample, harmonics)
