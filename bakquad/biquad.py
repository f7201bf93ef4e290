# ----------------------------------------------------------------------
# biquad.py   z-domain response of the low-pass-notch biquad
# ----------------------------------------------------------------------
"""Martin-Sedra two-integrator loop with the offset-compensated undamped
integrator, read at the end of phase 2.

    V1 (1 - z^-1)                = -(C1a/C2) Vin - (C1b/C2) Vout
    Vout (D (1 - z^-1) + Ce)     = Cb z^-1 V1 - Ci (1 - z^-1) Vin

so that

    H(z) = -(Ci z^2 + (Cb C1a/C2 - 2 Ci) z + Ci)
           / ((D + Ce) z^2 - (2 D + Ce - Cb C1b/C2) z + D)

The zeros lie on the unit circle whatever the ratios, and the DC gain is
-C1a/C1b.
"""

import numpy as np

from bakquad.capacitors import COUNTS


def coefficients(caps=COUNTS):
    """Numerator and denominator of H(z) in descending powers of z."""
    a1 = caps["C1a"] / caps["C2"]
    b1 = caps["C1b"] / caps["C2"]
    numerator = -np.array([caps["Ci"], caps["Cb"] * a1 - 2 * caps["Ci"], caps["Ci"]], dtype=float)
    denominator = np.array([caps["D"] + caps["Ce"], -(2 * caps["D"] + caps["Ce"] - caps["Cb"] * b1), caps["D"]], dtype=float)
    return numerator, denominator


def response(f_over_fclk, caps=COUNTS):
    """Complex H at frequencies given as fractions of the clock."""
    numerator, denominator = coefficients(caps)
    z = np.exp(2j * np.pi * np.asarray(f_over_fclk, dtype=float))
    return np.polyval(numerator, z) / np.polyval(denominator, z)


def notch(caps=COUNTS):
    """Notch frequency as a fraction of the clock, from the zeros' angle."""
    numerator, _ = coefficients(caps)
    cosine = -numerator[1] / (2 * numerator[0])
    return np.arccos(cosine) / (2 * np.pi)


def poles(caps=COUNTS):
    """Pole frequency (fraction of the clock) and Q, by z = exp(sT)."""
    _, denominator = coefficients(caps)
    root = np.roots(denominator)[0]
    s = np.log(root)
    omega = abs(s)
    return omega / (2 * np.pi), omega / (-2 * s.real)


def continuous_response(f_over_fclk, caps=COUNTS):
    """H at the end of phase 2 for a continuous tone, which the unswitched
    Ci also applies at the end of phase 1, half a period earlier:

        Vout_h (D + Ce) = D z^-1 Vout + Cb z^-1 V1 - Ci (z^-1/2 - z^-1) Vin
        Vout            = Vout_h - (Ci / D) (1 - z^-1/2) Vin
        V1 (1 - z^-1)   = -(C1a/C2) Vin - (C1b/C2) Vout
    """
    z = np.exp(2j * np.pi * np.asarray(f_over_fclk, dtype=float))
    delay, half = 1 / z, 1 / np.sqrt(z)
    a1, b1 = caps["C1a"] / caps["C2"], caps["C1b"] / caps["C2"]
    d, ce, ci, cb = caps["D"], caps["Ce"], caps["Ci"], caps["Cb"]
    left = d + ce - d * delay + cb * delay * b1 / (1 - delay)
    right = -cb * delay * a1 / (1 - delay) - ci * (half - delay) - (d + ce) * ci * (1 - half) / d
    return right / left


def dc_gain(caps=COUNTS):
    return float(response(0.0, caps).real)


def ratios(notch_ratio, pole_ratio, q, c1b_over_c2, dc=-1.0):
    """Exact capacitor ratios (in units of D) for a notch at fclk/notch_ratio,
    poles at fclk/pole_ratio with the given Q, and the DC gain dc."""
    theta_n = 2 * np.pi / notch_ratio
    s = 2 * np.pi / pole_ratio * complex(-1 / (2 * q), np.sqrt(1 - 1 / (4 * q * q)))
    root = np.exp(s)
    radius2, twice_real = abs(root) ** 2, 2 * root.real
    d = 1.0
    ce = d / radius2 - d
    cb = (2 * d + ce - twice_real * (d + ce)) / c1b_over_c2
    c1a_over_c2 = -dc * c1b_over_c2
    ci = cb * c1a_over_c2 / (2 * (1 - np.cos(theta_n)))
    return {"C1a/C2": c1a_over_c2, "C1b/C2": c1b_over_c2, "D": d, "Ce": ce, "Cb": cb, "Ci": ci}


def caps_from_ratios(ratio, c2=1.0):
    """A capacitor set (C2 = c2) that realises the ratios of ratios()."""
    return {"C1a": ratio["C1a/C2"] * c2, "C1b": ratio["C1b/C2"] * c2, "C2": c2, "D": ratio["D"],
            "Ce": ratio["Ce"], "Cb": ratio["Cb"], "Ci": ratio["Ci"]}


def gain_db(f_over_fclk, caps=COUNTS):
    return 20 * np.log10(np.abs(response(f_over_fclk, caps)))
