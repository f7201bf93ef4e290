# ----------------------------------------------------------------------
# test_noise.py   sampled-data noise model and .noise readers
# ----------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from bakquad import balance, biquad, noise
from bakquad.deck import RunError

KELVIN = 300.0
FCLK = 5.12e6

# Every capacitor different, so that a swap of any two moves an answer
CAPS = {"C1a": 0.11e-12, "C1b": 0.17e-12, "C2": 1.9e-12, "CP": 6.4e-12, "CA": 6.1e-12,
        "D": 4.1e-12, "Cb": 0.43e-12, "Ce": 0.12e-12, "Ci": 2.9e-12,
        "Cs": 13e-15, "Cq": 41e-15, "Co1": 29e-15, "Co2": 57e-15, "Cx": 5e-15}


def plates(caps):
    return balance.Plates(c1=caps["C1a"] + caps["C1b"], c2=caps["C2"], cp=caps["CP"], cs=caps["Cs"],
                          cq=caps["Cq"], co1=caps["Co1"], co2=caps["Co2"])


# ----------------------------------------------------------------------
# Sampled white noise
# ----------------------------------------------------------------------
def test_one_sampled_capacitor_gives_kt_over_c():
    capacitance = 1e-12
    freq = np.linspace(0, FCLK / 2, 101)
    density = noise.sampled_density(noise.ktc_variance(capacitance, KELVIN) / capacitance ** 2, FCLK)
    assert noise.rms(freq, np.full_like(freq, density)) ** 2 == pytest.approx(noise.BOLTZMANN * KELVIN / capacitance, rel=1e-12, abs=0)


def test_white_sequence_through_one_pole():
    # sum of h[n]^2 for 1 / (1 - a z^-1) is 1 / (1 - a^2)
    pole, variance = 0.8, 3e-9
    freq = np.linspace(0, FCLK / 2, 200001)
    z = np.exp(2j * np.pi * freq / FCLK)
    psd = np.abs(1 / (1 - pole / z)) ** 2 * noise.sampled_density(variance, FCLK)
    assert noise.rms(freq, psd) ** 2 == pytest.approx(variance / (1 - pole ** 2), rel=1e-6, abs=0)


def test_charge_into_sn_sees_the_biquad_denominator():
    ratio = np.linspace(0, 0.5, 200001)
    z = np.exp(2j * np.pi * ratio)
    _, denominator = biquad.coefficients(CAPS)
    expected = -(CAPS["Cb"] / CAPS["C2"]) * z / np.polyval(denominator, z)
    found = noise.transfers(ratio, CAPS)["QI2"]
    assert np.allclose(found, expected, rtol=1e-9)

    # Parseval against the impulse response of the same transfer
    impulse = np.zeros(40000)
    impulse[0] = 1.0
    response = signal.lfilter([0.0, -CAPS["Cb"] / CAPS["C2"]], denominator, impulse)
    variance = 1e-32
    total = noise.rms(ratio * FCLK, np.abs(found) ** 2 * noise.sampled_density(variance, FCLK)) ** 2
    assert total == pytest.approx(variance * np.sum(response ** 2), rel=1e-4, abs=0)


# ----------------------------------------------------------------------
# Charge equations
# ----------------------------------------------------------------------
def test_signal_path_matches_the_biquad():
    ratio = np.array([1e-6, 1 / 200, 1 / 90, 1 / 75.3, 0.3])
    held = noise.transfers(ratio, CAPS, continuous=False)["Vin"]
    assert np.allclose(held, biquad.response(ratio, CAPS), rtol=1e-9)
    continuous = noise.transfers(ratio, CAPS)["Vin"]
    assert np.allclose(continuous, biquad.continuous_response(ratio, CAPS), rtol=1e-9)
    assert held[0].real == pytest.approx(-CAPS["C1a"] / CAPS["C1b"], rel=1e-6, abs=0)


def test_charges_at_dc_return_through_c1b():
    transfer = noise.transfers(np.array([1e-9]), CAPS)
    assert transfer["QI2"][0].real == pytest.approx(-1 / CAPS["C1b"], rel=1e-6, abs=0)
    phase1 = CAPS["C2"] / ((CAPS["C2"] + CAPS["CP"]) * CAPS["C1b"])
    assert transfer["QI1"][0].real == pytest.approx(-phase1, rel=1e-6, abs=0)
    # the damped integrator's charges and OTA2 leave no DC at vout
    for name in ("QD1", "QD2"):
        assert abs(transfer[name][0]) < 1e-6 * abs(transfer["QI2"][0])
    assert abs(transfer["Y1"][0] + transfer["Y2"][0]) < 1e-6


def test_ota1_offset_follows_the_charge_balance():
    transfer = noise.transfers(np.array([1e-9]), CAPS)
    dc = (transfer["X1"] + transfer["X2"])[0].real
    assert dc == pytest.approx(balance.output_offset_per_offset(plates(CAPS), CAPS["CA"], CAPS["C1b"]), rel=1e-6, abs=0)

    # At the balanced CA the exchange cancels flicker, which is left rising
    # with f. The balance is solved in pF, since its tolerance is absolute.
    picofarads = {name: value * 1e12 for name, value in CAPS.items()}
    balanced = dict(picofarads, CA=balance.balanced_ca(plates(picofarads)))
    ratio = np.array([1e-6, 1e-5])
    transfer = noise.transfers(ratio, balanced)
    flicker = np.abs(transfer["X1"] * np.exp(-1j * np.pi * ratio) + transfer["X2"])
    assert flicker[0] < 1e-3 and flicker[1] / flicker[0] == pytest.approx(10, rel=0.01, abs=0)
    assert noise.white_gain(balanced, "X") > 1


def simulate(caps, first, second):
    """vout of the charge equations stepped period by period, for X1 and X2
    given as sequences."""
    # each row is linear in z^-1, so z = 1 and z = -1 split it into now and before
    forward, source_forward = noise.equations(np.array([1.0]), caps)
    backward, source_backward = noise.equations(np.array([-1.0]), caps)
    now, before = ((forward[0] + backward[0]) / 2).real, ((forward[0] - backward[0]) / 2).real
    columns = [noise.SOURCES.index("X1"), noise.SOURCES.index("X2")]
    source_now = ((source_forward[0] + source_backward[0]) / 2)[:, columns].real
    source_before = ((source_forward[0] - source_backward[0]) / 2)[:, columns].real
    state, inputs, vout = np.zeros(5), np.zeros(2), []
    for sample in zip(first, second):
        right = source_now @ sample + source_before @ inputs - before @ state
        state, inputs = np.linalg.solve(now, right), np.array(sample)
        vout.append(state[noise.UNKNOWNS.index("W")])
    return np.array(vout)


def test_damped_samples_see_the_damped_integrator():
    ratio = np.array([1 / 90, 0.2])
    z = np.exp(2j * np.pi * ratio)
    _, denominator = biquad.coefficients(CAPS)
    loop = np.polyval(denominator, z) / z ** 2
    D, Ce = CAPS["D"], CAPS["Ce"]
    transfer = noise.transfers(ratio, CAPS)
    assert np.allclose(transfer["QD1"], -(1 - 1 / z) / loop, rtol=1e-9)
    assert np.allclose(transfer["QD2"], -(1 - 1 / z) * (D + Ce) / (D * loop), rtol=1e-9)

    found = noise.ktc_psd(ratio * FCLK, FCLK, CAPS, KELVIN)
    x = CAPS["Cb"] + Ce + CAPS["Cx"]
    kt = noise.BOLTZMANN * KELVIN
    expected = 2 * kt / FCLK * D * x / (D + Ce) * np.abs(transfer["QD2"]) ** 2
    assert np.allclose(found["Cb Ce phase 1"], expected, rtol=1e-9, atol=0)
    assert np.allclose(found["Cb Ce phase 2"], 2 * kt / FCLK * x * np.abs(transfer["QD1"]) ** 2, rtol=1e-9, atol=0)


def test_slow_ota_noise_reaches_vout_as_one_process():
    # X1 is taken half a period before X2, which the transfer must carry
    ratio, periods = 1 / 40, 4000
    n = np.arange(periods)
    vout = simulate(CAPS, np.cos(2 * np.pi * ratio * (n - 0.5)), np.cos(2 * np.pi * ratio * n))
    settled = n >= periods // 2
    fit = np.stack([np.cos(2 * np.pi * ratio * n), np.sin(2 * np.pi * ratio * n)], axis=-1)[settled]
    (cosine, sine), *_ = np.linalg.lstsq(fit, vout[settled], rcond=None)
    transfer = noise.transfers(np.array([ratio]), CAPS)
    expected = transfer["X1"][0] * np.exp(-1j * np.pi * ratio) + transfer["X2"][0]
    assert complex(cosine, -sine) == pytest.approx(expected, rel=1e-6, abs=0)
    flicker = noise.ota_psd(np.array([ratio * FCLK]), FCLK, CAPS, "X", (0.0, 0.0), 1e-12)[0]
    assert flicker == pytest.approx(abs(expected) ** 2 * 1e-12 / (ratio * FCLK), rel=1e-9, abs=0)


def test_plate_samples_at_dc():
    freq = np.array([1e-3])
    found = noise.ktc_psd(freq, FCLK, CAPS, KELVIN)
    kt = noise.BOLTZMANN * KELVIN
    c1 = CAPS["C1a"] + CAPS["C1b"] + CAPS["Cs"]
    assert found["C1a C1b phase 1"][0] == pytest.approx(2 * kt * c1 / FCLK / CAPS["C1b"] ** 2, rel=1e-6, abs=0)
    seen = CAPS["C2"] * (CAPS["CP"] + CAPS["Cq"]) / (CAPS["C2"] + CAPS["CP"])
    assert found["CP phase 1"][0] == pytest.approx(2 * kt * seen / FCLK / CAPS["C1b"] ** 2, rel=1e-6, abs=0)
    phase2 = CAPS["C2"] / ((CAPS["C2"] + CAPS["CP"]) * CAPS["C1b"])
    assert found["CP phase 2"][0] == pytest.approx(2 * kt * (CAPS["CP"] + CAPS["Cq"]) / FCLK * phase2 ** 2, rel=1e-6, abs=0)

    # a charge on the joined pair reaches sn through CA1 and returns on o2
    pair = 2 * CAPS["CA"] + CAPS["Co1"] + CAPS["Co2"]
    joined = (CAPS["CA"] + CAPS["C2"] * CAPS["Co2"] / (CAPS["C2"] + CAPS["CP"])) / (pair * CAPS["C1b"])
    assert found["CA1 phase 1"][0] == pytest.approx(2 * kt * (CAPS["CA"] + CAPS["Co1"]) / FCLK * joined ** 2, rel=1e-6, abs=0)
    assert len(found) == 9


def test_white_ota_noise_folds_by_bandwidth_over_fclk():
    freq = np.array([1e-3])
    sampled = (2e-9, 5e-9)
    found = noise.ota_psd(freq, FCLK, CAPS, "X", sampled, 0.0)[0]
    transfer = noise.transfers(freq / FCLK, CAPS)
    expected = 2 / FCLK * (sampled[0] * abs(transfer["X1"][0]) ** 2 + sampled[1] * abs(transfer["X2"][0]) ** 2)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_passband_ends_at_the_notch():
    assert noise.passband(FCLK) == pytest.approx(FCLK / 75.3)
    grid = noise.band_grid(FCLK)
    assert grid[0] == noise.F_LOW and grid[-1] == pytest.approx(FCLK / 75.3)


# ----------------------------------------------------------------------
# ngspice noise output
# ----------------------------------------------------------------------
def raw_text(columns):
    names = list(columns)
    count = len(columns[names[0]])
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def synthetic(white=2e-16, corner=1e5, band=1e7, switch=3e-9):
    """OTA density white (1 + corner / f) at its input, |T|^2 of a second-order
    Butterworth loop, and a switch outside the OTA."""
    freq = np.geomspace(100, 1e9, 2001)
    loop = 1 / (1 + (freq / band) ** 4)
    referred = white * (1 + corner / freq)
    ota = np.sqrt(referred * loop)
    other = np.full_like(freq, switch)
    total = np.sqrt(ota ** 2 + other ** 2)
    return {"frequency": freq, "inoise_spectrum": total / np.sqrt(loop),
            "onoise_n.xdut.xota.xm1.nsg13_lv_pmos": ota,
            "onoise_n.xdut.xota.xm1.nsg13_lv_pmos_flicker": ota * 0.5,
            "onoise_n.xdut.xota.xm1.nsg13_lv_pmos_idid": ota * 0.5,
            "onoise_n.xdut.xsq.xn.nsg13_lv_nmos": other,
            "onoise_n.xdut.xsq.xn.nsg13_lv_nmos_idid": other,
            "onoise_spectrum": total}


def test_reader_and_ota_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(synthetic()))
    freq, spectra = noise.read_noise(path)
    assert freq.size == 2001 and "onoise_spectrum" in spectra
    devices = noise.device_densities(spectra)
    assert sorted(devices) == ["n.xdut.xota.xm1.nsg13_lv_pmos", "n.xdut.xsq.xn.nsg13_lv_nmos"]
    white, flicker, bandwidth = noise.ota_noise(freq, spectra, ("xdut.xota", "xbias"), 1e6)
    assert white == pytest.approx(2e-16, rel=1e-3, abs=0)
    assert flicker / white == pytest.approx(1e5, rel=1e-3, abs=0)
    assert bandwidth == pytest.approx(1e7 * np.pi / (2 * np.sqrt(2)), rel=2e-3, abs=0)


def test_missing_or_garbled_noise_output_raises(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(RunError):
        noise.read_noise(path)
    good = raw_text(synthetic())
    for bad in (good[: len(good) // 2],                               # cut short
                good.replace("onoise_spectrum", "onoise_other"),      # no output vector
                good.replace("Values:", "Binary:"),                   # not ascii
                good.replace("e-0", "x-0", 1),                        # not a number
                good.replace("\t3.000000000000000e-09", "\t-3.000000000000000e-09", 1)):
        path.write_text(bad)
        with pytest.raises(RunError):
            noise.read_noise(path)


def test_parts_that_do_not_add_up_raise():
    spectra = synthetic()
    spectra["onoise_spectrum"] = spectra["onoise_spectrum"] * 1.5
    with pytest.raises(RunError):
        noise.device_densities(spectra)
    with pytest.raises(RunError):
        noise.owned_psd(synthetic(), ("xdut.xmissing",))


def test_flicker_fit_refuses_other_shapes():
    freq = np.geomspace(100, 1e6, 50)
    with pytest.raises(RunError):
        noise.fit_flicker(freq, 1e-16 * (freq / 1e3) ** 2)
    with pytest.raises(RunError):
        noise.fit_flicker(freq, np.full_like(freq, np.nan))


def test_thermal_ratio_of_a_resistor():
    ohms = 19.4e3
    density = np.sqrt(4 * noise.BOLTZMANN * KELVIN * ohms)
    assert noise.thermal_ratio(density, ohms, KELVIN) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert noise.thermal_ratio(density, 2 * ohms, KELVIN) == pytest.approx(0.5, rel=1e-12, abs=0)
