# ----------------------------------------------------------------------
# noise.py   sampled-data noise of the biquad at vout
# ----------------------------------------------------------------------
"""Noise at vout, sampled at the end of phase 2, from the charge equations
of both integrators. Voltages are taken from agnd. X is the voltage of sn
(OTA1's input-referred noise as its loop holds sn) and Y that of the damped
integrator's summing node, each at the end of phase 1 (X1, Y1) and of
phase 2 (X2, Y2). Per clock period, with d = z^-1:

  phase 1, sn with q and o2, from the end of phase 2
    (C2 + CP)(X1 - V1p) + (2 CA + Cq + Co2) X1
        = d [C2 (X2 - V1) + CA (X2 - Vm) - CP V1 + (CA + Co2) Vm] + QI1

  phase 2, sn with b, from the end of phase 1
    C2 (X2 - V1) + CA (X2 - Vm) + (C1a + C1b + Cs) X2 - C1a Vin - C1b W
        = C2 (X1 - V1p) + CA X1 + QI2

  phase 2, o1 joined to o2
    (2 CA + Co1 + Co2) Vm - CA X2 = Co2 X1 + QP

  phase 1, damped summing node with x
    (D + Ci + Cb + Ce + Cx) Y1 - (D + Ce) U - Ci Vin1
        = d [(D + Ci) Y2 - D W - Ci Vin2 - Cb V1] + QD1

  phase 2, damped summing node alone
    (D + Ci) Y2 - D W - Ci Vin2 = (D + Ci) Y1 - D U - Ci Vin1 + QD2

V1p and V1 are the integrator output in phase 1 and 2, Vm the joined o1
and o2, U and W = Vout the damped output in phase 1 and 2. The Q terms are
sampled charges added to each island. With X constant the first three
give the drift of bakquad.balance, and with no noise the last two give
the H(z) of bakquad.biquad.

A charge sampled once a period with variance kT C is white in the sampled
domain, so its one-sided density is 2 kT C / fclk from DC to fclk / 2.
OTA white noise is sampled in the same way. Its variance is the white
input-referred density times the noise bandwidth of the loop that holds
the summing node, so it folds into the band by that bandwidth over fclk.
OTA flicker stays below fclk / 2 and reaches vout as one process with
X1 = z^-1/2 X2, where the exchange of CA and CP cancels it at DC.
"""

import re
from pathlib import Path

import numpy as np

from bakquad import capacitors
from bakquad.deck import RunError

BOLTZMANN = 1.380649e-23
NOTCH_RATIO = 75.3

# Integrated from 1 Hz, where OTA flicker is the only term that grows
F_LOW = 1.0
GRID_POINTS = 20001

# Plate strays: the integrator's from its extracted wiring (integrator
# note, section 5.6), x of the damped integrator its wire estimate
STRAYS_F = {"Cs": 20e-15, "Cq": 95e-15, "Co1": 69e-15, "Co2": 96e-15, "Cx": 4e-15}

UNKNOWNS = ("V1p", "V1", "Vm", "U", "W")
SOURCES = ("X1", "X2", "Y1", "Y2", "QI1", "QI2", "QP", "QD1", "QD2", "Vin")


# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------
def drawn_caps():
    """Capacitors of the product in farads, plate strays included."""
    caps = {name: capacitors.farads(name) for name in capacitors.COUNTS}
    return caps | STRAYS_F


def with_strays(caps):
    """A capacitor set with any missing stray at zero."""
    return {name: 0.0 for name in STRAYS_F} | dict(caps)


# ----------------------------------------------------------------------
# Charge equations
# ----------------------------------------------------------------------
def equations(z, caps, continuous=True):
    """The five equations of a period as A [unknowns] = B [sources], at
    each z. A continuous input reaches Ci half a period before phase 2,
    a held one stays put over the period."""
    c = with_strays(caps)
    z = np.atleast_1d(np.asarray(z, dtype=complex))
    d = 1 / z
    half = 1 / np.sqrt(z) if continuous else np.ones_like(z)
    one, zero = np.ones_like(z), np.zeros_like(z)
    C1a, C1b, C2, CP, CA = c["C1a"], c["C1b"], c["C2"], c["CP"], c["CA"]
    Cs, Cq, Co1, Co2 = c["Cs"], c["Cq"], c["Co1"], c["Co2"]
    D, Ci, Cb, Ce, Cx = c["D"], c["Ci"], c["Cb"], c["Ce"], c["Cx"]

    # rows: integrator phase 1, phase 2, joined pair, damped phase 1, phase 2
    A = np.zeros((z.size, 5, 5), dtype=complex)
    A[:, 0, 0], A[:, 0, 1], A[:, 0, 2] = -(C2 + CP), d * (C2 + CP), -d * Co2
    A[:, 1, 0], A[:, 1, 1], A[:, 1, 2], A[:, 1, 4] = C2, -C2, -CA, -C1b
    A[:, 2, 2] = 2 * CA + Co1 + Co2
    A[:, 3, 1], A[:, 3, 3], A[:, 3, 4] = d * Cb, -(D + Ce), d * D
    A[:, 4, 3], A[:, 4, 4] = D, -D

    columns = {
        "X1":  [-(C2 + CP + 2 * CA + Cq + Co2) * one, (C2 + CA) * one, Co2 * one, zero, zero],
        "X2":  [d * (C2 + CA), -(C2 + CA + C1a + C1b + Cs) * one, CA * one, zero, zero],
        "Y1":  [zero, zero, zero, -(D + Ci + Cb + Ce + Cx) * one, (D + Ci) * one],
        "Y2":  [zero, zero, zero, d * (D + Ci), -(D + Ci) * one],
        "QI1": [one, zero, zero, zero, zero],
        "QI2": [zero, one, zero, zero, zero],
        "QP":  [zero, zero, one, zero, zero],
        "QD1": [zero, zero, zero, one, zero],
        "QD2": [zero, zero, zero, zero, one],
        "Vin": [zero, C1a * one, zero, Ci * (half - d), Ci * (1 - half)],
    }
    B = np.stack([np.stack(columns[name], axis=-1) for name in SOURCES], axis=-1)
    return A, B


def transfers(f_over_fclk, caps, continuous=True):
    """{source: complex W per unit source} at frequencies given as
    fractions of the clock."""
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f_over_fclk, dtype=float)))
    A, B = equations(z, caps, continuous)
    solved = np.linalg.solve(A, B)
    row = UNKNOWNS.index("W")
    return {name: solved[:, row, i] for i, name in enumerate(SOURCES)}


# ----------------------------------------------------------------------
# Sampled charges
# ----------------------------------------------------------------------
def ktc_sources(caps):
    """Each switched plate's sample: (name, C such that the charge
    variance is kT C, {source: (weight, delay in periods)}).

    A plate that carries its sample into an island adds it there. A
    plate that leaves an island at the end of a phase takes its sample
    with it, and the island keeps the opposite charge. The capacitance is
    the one that the opening switch sees, with the OTA holding its
    summing node and its output free."""
    c = with_strays(caps)
    C2, CP, CA, D, Ce = c["C2"], c["CP"], c["CA"], c["D"], c["Ce"]
    c1 = c["C1a"] + c["C1b"] + c["Cs"]
    q = CP + c["Cq"]
    o1, o2 = CA + c["Co1"], CA + c["Co2"]
    x = c["Cb"] + Ce + c["Cx"]
    share = CA / o1
    return [
        ("C1a C1b phase 1", c1, {"QI2": (1.0, 0)}),
        ("C1a C1b phase 2", c1, {"QI2": (-1.0, 0)}),
        # q against sn, which OTA1 holds while out follows the charge on C2
        ("CP phase 1", C2 * q / (C2 + CP), {"QI2": (-1.0, 0)}),
        ("CP phase 2", q, {"QI1": (1.0, 1)}),
        ("CA1 phase 1", o1, {"QP": (1.0, 0)}),
        ("CA2 phase 1", o2, {"QI2": (-1.0, 0), "QP": (1.0, 0)}),
        # o1 leaves with its sample, which CA1 mirrors onto sn until phase 1
        ("CA1 CA2 phase 2", o1 * o2 / (o1 + o2), {"QI2": (share, 0), "QI1": (-(1 + share), 1)}),
        ("Cb Ce phase 1", D * x / (D + Ce), {"QD2": (-1.0, 0)}),
        ("Cb Ce phase 2", x, {"QD1": (1.0, 1)}),
    ]


def injected(transfer, f_over_fclk, weights):
    """W per unit of one sample that enters several equations."""
    z = np.exp(2j * np.pi * np.asarray(f_over_fclk, dtype=float))
    return sum(weight * z ** -delay * transfer[name] for name, (weight, delay) in weights.items())


def sampled_density(variance, fclk):
    """One-sided density of a white sequence sampled at fclk, DC to fclk / 2."""
    return 2 * variance / fclk


def ktc_variance(capacitance, kelvin):
    """Charge variance of a capacitor sampled through a resistor."""
    return BOLTZMANN * kelvin * capacitance


# ----------------------------------------------------------------------
# Output density and passband
# ----------------------------------------------------------------------
def passband(fclk):
    """Top of the integrated band: the notch, above the poles at fclk / 90."""
    return fclk / NOTCH_RATIO


def band_grid(fclk, points=GRID_POINTS):
    return np.geomspace(F_LOW, passband(fclk), points)


def rms(freq, psd):
    return float(np.sqrt(np.trapezoid(psd, freq)))


def ktc_psd(freq, fclk, caps, kelvin):
    """{sample name: density at vout} of every switched plate."""
    ratio = np.asarray(freq) / fclk
    transfer = transfers(ratio, caps)
    return {name: np.abs(injected(transfer, ratio, weights)) ** 2
            * sampled_density(ktc_variance(capacitance, kelvin), fclk)
            for name, capacitance, weights in ktc_sources(caps)}


def ota_psd(freq, fclk, caps, which, sampled, flicker):
    """Density at vout of OTA1 (which = "X") or OTA2 ("Y"): white samples
    of variance sampled[0] at the end of phase 1 and sampled[1] at the end
    of phase 2, and the flicker K / f as one process."""
    ratio = np.asarray(freq) / fclk
    transfer = transfers(ratio, caps)
    first, second = transfer[which + "1"], transfer[which + "2"]
    white = (np.abs(first) ** 2 * sampled_density(sampled[0], fclk)
             + np.abs(second) ** 2 * sampled_density(sampled[1], fclk))
    lead = np.exp(-1j * np.pi * ratio)
    return white + np.abs(first * lead + second) ** 2 * flicker / np.asarray(freq)


def white_gain(caps, which):
    """vout per volt of OTA noise near DC, rms over two independent
    samples a period: the OTA's white noise gain to the output, which is
    also its gain referred to vin since the DC gain is -1."""
    transfer = transfers(np.array([1e-6]), caps)
    return float(np.sqrt(abs(transfer[which + "1"][0]) ** 2 + abs(transfer[which + "2"][0]) ** 2))


# ----------------------------------------------------------------------
# ngspice noise output
# ----------------------------------------------------------------------
def read_noise(path):
    """Frequencies and {vector: density in V/sqrt(Hz)} of the noise1 plot
    that ngspice wrote as an ascii raw file."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    text = path.read_text(errors="replace")
    head, found, values = text.partition("Values:")
    names = re.findall(r"(?m)^\t\d+\t([^\t\n]+)\t", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not found or not points or not names or names[0] != "frequency":
        raise RunError(f"{path} is not an ngspice raw file of a noise plot")
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise RunError(f"{path} holds no {needed}")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise RunError(f"{path} holds values that are not numbers") from None
    count, width = int(points[1]), len(names) + 1
    if count < 10 or numbers.size != count * width:
        raise RunError(f"{path} holds {numbers.size} numbers, not {count} points of {len(names)} vectors")
    table = numbers.reshape(count, width)
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise RunError(f"{path} has its points out of order")
    data = table[:, 1:]
    freq = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(data < 0) or np.any(np.diff(freq) <= 0):
        raise RunError(f"{path} holds negative, unordered or non-finite densities")
    return freq, {name: data[:, i] for i, name in enumerate(names) if i}


def device_densities(spectra):
    """{device: its own output density}. ngspice gives each device's total
    beside its parts, which extend the total's name ("_flicker", "_idid")."""
    names = {name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"}

    def prefixes(name):
        return {name[:match.start()] for match in re.finditer("_", name)} & names

    parts = {name for name in names if prefixes(name)}
    totals = set().union(*(prefixes(name) for name in parts)) - parts
    if not totals:
        raise RunError("the noise output holds no device contributions")
    devices = {name[len("onoise_"):]: spectra[name] for name in sorted(totals)}
    whole = sum(density ** 2 for density in devices.values())
    if not np.allclose(whole, spectra["onoise_spectrum"] ** 2, rtol=0.01, atol=0):
        raise RunError("the device contributions do not add up to the output noise")
    return devices


def owned_psd(spectra, owners):
    """Output density of the devices under any of the instance paths in
    owners (for example "xdut.xota"), in V^2/Hz."""
    pattern = re.compile(r"^(?:[a-z]\.)?(?:" + "|".join(re.escape(owner) for owner in owners) + r")\.")
    devices = device_densities(spectra)
    mine = [density ** 2 for name, density in devices.items() if pattern.match(name)]
    if not mine:
        raise RunError(f"no noisy device under {', '.join(owners)}")
    return sum(mine)


def fit_flicker(freq, density):
    """White level and flicker coefficient K of density = white + K / f
    (V^2/Hz), fitted in relative error."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 4 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise RunError("the input-referred density cannot be fitted")
    rows = np.stack([1 / density, 1 / (freq * density)], axis=-1)
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(freq), rcond=None)
    error = rows @ [white, flicker] - 1
    if white <= 0 or flicker < 0 or np.sqrt(np.mean(error ** 2)) > 0.1:
        raise RunError(f"white plus 1/f does not fit the input-referred density (white {white:.3g}, K {flicker:.3g})")
    return float(white), float(flicker)


def loop_bandwidth(freq, loop):
    """Noise bandwidth of |T|^2, the loop from the OTA input to the summing
    node, integrated to its first minimum above the -3 dB point. Beyond it
    only the input source's feedthrough into the pair remains."""
    below = np.nonzero(loop < 0.5)[0]
    if not below.size or below[0] == 0:
        raise RunError("the loop from the OTA input to the summing node has no -3 dB point in the sweep")
    stop = below[0] + int(np.argmin(loop[below[0]:]))
    return float(np.trapezoid(loop[:stop + 1], freq[:stop + 1]))


def ota_noise(freq, spectra, owners, fit_top):
    """Input-referred white density (V^2/Hz), flicker K (V^2) and the
    loop's noise bandwidth (Hz), from a .noise run whose output is the
    summing node and whose input source sits at the OTA's non-inverting
    input. The summing node samples white * bandwidth."""
    at_node = owned_psd(spectra, owners)
    loop = (spectra["onoise_spectrum"] / spectra["inoise_spectrum"]) ** 2
    fitted = freq <= fit_top
    white, flicker = fit_flicker(freq[fitted], at_node[fitted] / loop[fitted])
    return white, flicker, loop_bandwidth(freq, loop)


def thermal_ratio(density, ohms, kelvin):
    """Measured density squared over 4kTR."""
    return float(density ** 2 / (4 * BOLTZMANN * kelvin * ohms))
