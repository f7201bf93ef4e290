# ----------------------------------------------------------------------
# capacitors.py   capacitor unit counts of the biquad
# ----------------------------------------------------------------------
"""Every capacitor is a whole number of one cap_cmim unit, so the ratios
that set the response are ratios of integers."""

# cap_cmim unit
UNIT_SIDE_UM = 5.77
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
UNIT_F = AREA_F_PER_UM2 * UNIT_SIDE_UM**2 + PERIMETER_F_PER_UM * 4 * UNIT_SIDE_UM

# unit counts
# The damped integrator's four are twice the first plan's, so that one
# unit of Ci moves the notch by 0.43 % and the continuous-input notch,
# raised by OTA2's lag behind Ci, lands on fclk/75.3 (design notes 1.13).
COUNTS = {
    "C1a": 2,   # vin into the undamped integrator
    "C1b": 2,   # vout fed back into the undamped integrator
    "C2": 39,   # undamped integrating capacitor
    "CP": 129,  # offset-exchange capacitor on the undamped output
    "CA": 133,  # each of the CA1, CA2 pair, at the null of the balance bench
    "D": 166,   # damped integrating capacitor
    "Cb": 16,   # v1 into the damped integrator
    "Ce": 4,    # damping
    "Ci": 117,  # unswitched vin path into the damped integrator
}


def farads(name, counts=COUNTS):
    return counts[name] * UNIT_F


def total_units(counts=COUNTS):
    return sum(counts.values()) + counts["CA"]
