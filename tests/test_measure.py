# ----------------------------------------------------------------------
# test_measure.py   known answers for the waveform measurements
# ----------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from bakquad import biquad, capacitors, measure

# The damped integrator's units of the first plan (D 83, Ci 59, Cb 8, Ce 2),
# for which the known answers of the notch tests were worked out.
FIRST_PLAN = dict(capacitors.COUNTS, D=83, Ci=59, Cb=8, Ce=2)


# crossings and sampling
def test_falling_crossings_of_a_square_wave():
    t = np.linspace(0, 3.9e-6, 3901)
    v = np.where((t % 1e-6) < 0.5e-6, 1.2, 0.0)
    edges = measure.crossings(t, v, 0.6, falling=True)
    assert np.allclose(edges, [0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], atol=2e-9)
    rising = measure.crossings(t, v, 0.6, falling=False)
    assert np.allclose(rising, [1e-6, 2e-6, 3e-6], atol=2e-9)


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 6.0])
    assert np.allclose(measure.sample(t, v, [0.5, 1.5]), [1.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.sample(t, v, [2.5])


@pytest.mark.parametrize("bad", [([0, 1, 2], [0, 1]), ([0, np.nan, 2], [0, 1, 2]), ([], [])])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(bad[0], bad[1], 0.5)



def test_read_step_against_the_paired_edge():
    # v steps by 3 mV at 10.5 ns in each 100 ns period; edges at 10 ns, reads at 12 ns
    t = np.linspace(0, 400e-9, 40001)
    v = 0.35 + 3e-3 * ((t % 100e-9) > 10.5e-9) + 1e-3 * np.floor(t / 100e-9)
    ends = np.arange(4) * 100e-9 + 10e-9
    reads = ends[1:] + 2e-9
    steps = measure.read_steps(t, v, reads, ends, lead=1e-9, span=20e-9)
    assert np.allclose(steps, 3e-3, atol=1e-6)
    # a read before its edge, the order the clock may now give, pairs the same edge
    early = measure.read_steps(t, v, ends[1:] - 0.2e-9, ends, lead=1e-9, span=20e-9)
    assert np.allclose(early, 0.0, atol=1e-6)


@pytest.mark.parametrize("ends", [[], [110e-9, 112e-9], [150e-9]])
def test_read_step_needs_one_edge_per_read(ends):
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.read_steps(t, np.zeros_like(t), [112e-9], ends, span=20e-9)

# tones
def test_tone_amplitude_and_sign():
    n = np.arange(400)
    x = 0.3 + 0.05 * np.cos(2 * np.pi * 0.0133 * n + 0.4)
    amplitude, phase = measure.tone(x, 0.0133)
    assert amplitude == pytest.approx(0.05, rel=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    amplitude, phase = measure.tone(-x, 0.0133)
    assert phase == pytest.approx(0.4 - np.pi, abs=1e-9)


def test_tone_refuses_short_or_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.tone([1.0, 2.0, 3.0], 0.1)
    with pytest.raises(measure.MeasureError):
        measure.tone(np.ones(100), 0.7)


# second-order fit and notch
def test_fit_recovers_the_biquad_from_its_step_response():
    numerator, denominator = biquad.coefficients()
    u = np.r_[np.zeros(5), np.full(300, 0.01)]
    y = signal.lfilter(numerator / denominator[0], denominator / denominator[0], u)
    b, a = measure.fit_second_order(u, y)
    frequency, radius = measure.notch_of(b)
    assert frequency == pytest.approx(biquad.notch(), rel=1e-6)
    assert radius == pytest.approx(1.0, abs=1e-6)
    assert measure.depth_db(b, a, frequency) > 80
    assert measure.depth_db(b, a, 0.5 * frequency) < 5


def test_depth_of_a_shallow_notch():
    # zeros at radius 0.99 give a finite, known depth
    theta = 2 * np.pi / 75.3
    b = np.poly([0.99 * np.exp(1j * theta), 0.99 * np.exp(-1j * theta)]).real
    a = np.array([1.0, -1.9, 0.92])
    z = np.exp(1j * theta)
    expected = 20 * np.log10(abs(np.polyval(b, 1) / np.polyval(a, 1)) / abs(np.polyval(b, z) / np.polyval(a, z)))
    assert measure.depth_db(b, a, 1 / 75.3) == pytest.approx(expected, rel=1e-9)
    assert measure.notch_of(b) == pytest.approx((1 / 75.3, 0.99), rel=1e-9)


def test_notch_needs_complex_zeros():
    with pytest.raises(measure.MeasureError):
        measure.notch_of([1.0, -3.0, 2.0])


# windows
def test_windows_of_a_ringing_record():
    n = np.arange(900)
    x = 1e-3 + 1e-3 * np.cos(2 * np.pi * n / 90)
    means = measure.window_means(x, 90, periods=2, count=2)
    assert np.allclose(means, 1e-3, atol=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_means(x[:100], 90, periods=2, count=2)


# phase margin
def test_phase_margin_of_two_poles():
    f = np.logspace(2, 10, 4001)
    s = 2j * np.pi * f
    gain, p1, p2 = 1e4, 2 * np.pi * 1e3, 2 * np.pi * 20e6
    loop = gain / ((1 + s / p1) * (1 + s / p2))
    margin, crossing = measure.phase_margin(f, loop)
    w = 2 * np.pi * crossing
    expected = 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))
    assert margin == pytest.approx(expected, abs=0.05)
    assert 40 < margin < 70
    unity = np.sqrt((-p2**2 + np.sqrt(p2**4 + 4 * (gain * p1 * p2) ** 2)) / 2) / (2 * np.pi)
    assert crossing == pytest.approx(unity, rel=0.01)


def test_phase_margin_of_a_sign_swapped_loop_is_far_off():
    f = np.logspace(2, 10, 2001)
    loop = 1e4 / (1 + 2j * np.pi * f / (2 * np.pi * 1e3))
    margin, _ = measure.phase_margin(f, loop)
    assert margin == pytest.approx(90, abs=0.5)
    swapped, _ = measure.phase_margin(f, -loop)
    assert abs(swapped - margin) > 150 or abs(swapped + 90) < 1


def test_phase_margin_refuses_loops_without_one_crossing():
    f = np.logspace(2, 6, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.full(50, 10.0 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.full(50, 0.5 + 0j))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f[::-1], 1e3 / (1 + 1j * f / 1e3))


@pytest.mark.parametrize("values", [[61.0, 57.5], [57.5, 61.0]])
def test_worst_margin_in_either_order(values):
    assert measure.worst(values) == 57.5
    assert measure.worst(values, lowest=False) == 61.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


# tone and constant beside free ringing
def test_constant_beside_ringing():
    pole = 0.988 * np.exp(2j * np.pi / 90)
    n = np.arange(200)
    x = -1.5e-3 + 5e-3 * (pole ** n * np.exp(0.7j)).real
    assert measure.constant_beside_ringing(x, pole) == pytest.approx(-1.5e-3, abs=1e-12)
    assert measure.constant_beside_ringing(-x, pole) == pytest.approx(1.5e-3, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.constant_beside_ringing([1.0, 2.0], pole)


# half-sample fit
def simulate_half_sample(vin, vin_half, caps, uneven=0.0):
    """Charge equations of the biquad, phase by phase, for an input that
    also moves between the samples. With uneven, the unswitched Ci acts
    (1 + uneven) times as strongly in the half period after the sample,
    which floors the notch."""
    d, ce, ci, cb = caps["D"], caps["Ce"], caps["Ci"], caps["Cb"]
    a1, b1 = caps["C1a"] / caps["C2"], caps["C1b"] / caps["C2"]
    v1, vout, previous, out = 0.0, 0.0, 0.0, []
    for now, half in zip(vin, vin_half):
        vout_half = (d * vout + cb * v1 - ci * (1 + uneven) * (half - previous)) / (d + ce)
        vout = vout_half - ci * (now - half) / d
        v1 = v1 - a1 * now - b1 * vout
        previous = now
        out.append(vout)
    return np.array(out)


def test_half_sample_fit_finds_the_continuous_notch():
    COUNTS = FIRST_PLAN
    n = np.arange(300)
    # one step lands in phase 2 of sample 40, the other in phase 1 of sample 150
    u = np.where(n >= 40, 0.01, 0.0) + np.where(n >= 150, 0.01, 0.0)
    uh = np.where(n >= 41, 0.01, 0.0) + np.where(n >= 150, 0.01, 0.0)
    y = simulate_half_sample(u, uh, COUNTS) + 0.002
    b, h, a = measure.fit_half_sample(u, uh, y)
    notch = measure.response_notch(lambda f: measure.half_sample_response(b, h, a, f), 1 / 75.3)
    assert 1 / notch == pytest.approx(75.78, abs=0.02)
    # against a tone run of the same equations
    f = notch
    tone = simulate_half_sample(0.1 * np.sin(2 * np.pi * f * n), 0.1 * np.sin(2 * np.pi * f * (n - 0.5)), COUNTS)
    pole = np.roots(a)[np.argmax(np.roots(a).imag)]
    expected = 0.1 * abs(measure.half_sample_response(b, h, a, f))
    assert abs(measure.tone_phasor(tone[20:], f, pole)) == pytest.approx(expected, rel=0.05)
    assert expected < 1e-4
    assert abs(measure.half_sample_response(b, h, a, 0.0)) == pytest.approx(1.0, rel=1e-6)


def test_half_sample_fit_refuses_a_single_step():
    n = np.arange(100)
    u = np.where(n >= 40, 0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.fit_half_sample(u, u, np.cumsum(u))
    with pytest.raises(measure.MeasureError):
        measure.fit_half_sample(u, np.r_[0.0, u[:-1]], np.cumsum(u))


# Tian probe
def tian_runs(gain, beta, driver, load):
    """Node voltages and probe current of a loop x -> probe -> y -> load,
    v(s) = beta v(y), and x driven by -gain v(s) through the driver impedance."""
    runs = []
    for vac, iac in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns vx, vy, i (probe current from x to y): vy = vx + vac,
        # (vx + gain beta vy) / driver + i = iac, i = vy / load
        matrix = np.array([[-1, 1, 0], [1 / driver, gain * beta / driver, 1], [0, 1 / load, -1]], dtype=complex)
        vx, vy, i = np.linalg.solve(matrix, np.array([vac, iac, 0], dtype=complex))
        runs.append((vx, vy, i))
    return runs


@pytest.mark.parametrize("driver,load", [(1e3, 1e5), (1e5, 1e3)])
def test_tian_probe_known_loop(driver, load):
    gain, beta = 3000.0, 0.4
    first, second = tian_runs(gain, beta, driver, load)
    expected = gain * beta * load / (load + driver)
    assert measure.tian_loop_gain(first, second) == pytest.approx(expected, rel=1e-9)
    # a positive-feedback loop reads with the other sign
    first, second = tian_runs(-gain, beta, driver, load)
    assert measure.tian_loop_gain(first, second) == pytest.approx(-expected, rel=1e-9)


# notch floor from a tone near the notch
def test_tone_phasor_sign_and_harmonics():
    n = np.arange(60)
    pole = 0.988 * np.exp(2j * np.pi / 90)
    x = 0.2 + 2e-3 * np.cos(2 * np.pi * n / 75.3 - 0.8) + 5e-4 * np.cos(4 * np.pi * n / 75.3) + 0.03 * (pole ** n).real
    phasor = measure.tone_phasor(x, 1 / 75.3, pole, harmonics=2)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(-0.8, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(x[:8], 1 / 75.3)


def test_corrected_notch_takes_the_fit_error_across():
    zero = 1 / 75.3
    fitted = lambda f: 3.0 * np.exp(0.4j) * (f - zero)  # noqa: E731
    error = 2e-3 * np.exp(0.4j + 0.5j * np.pi)
    for measured_at in (zero * 1.004, zero * 0.996):
        floor, notch = measure.corrected_notch(fitted, fitted(measured_at) + error, measured_at)
        assert floor == pytest.approx(2e-3, rel=1e-6)
        assert notch == pytest.approx(zero, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.corrected_notch(fitted, np.nan, zero)


def test_notch_depth_of_a_tone_beside_the_notch():
    """The single-tone correction on the phase equations of the biquad with
    a floored notch: a tone 0.4 % from the notch starts the loop ringing, with
    a slow drift and a second harmonic. The shape of the response is the
    design's, whose notch differs from the floored one, and the tone
    corrects it."""
    COUNTS = FIRST_PLAN
    # Ci made smaller brings the floored notch back to 0.3 % from the design's
    uneven, caps = 0.2, dict(COUNTS, Ci=54)

    # the answer, from a fit of a long two-step record of the same equations
    m = np.arange(400)
    steps = np.where(m >= 40, 0.01, 0.0) + np.where(m >= 150, 0.01, 0.0)
    steps_half = np.where(m >= 41, 0.01, 0.0) + np.where(m >= 150, 0.01, 0.0)
    exact = measure.fit_half_sample(steps, steps_half, simulate_half_sample(steps, steps_half, caps, uneven))
    true = lambda f: measure.half_sample_response(*exact, f)  # noqa: E731
    grid = np.linspace(0.95 / 75.78, 1.05 / 75.78, 40001)
    deepest = grid[np.argmin(np.abs(true(grid)))]
    expected = 20 * np.log10(abs(true(0.0)) / abs(true(deepest)))
    assert 35 < expected < 55

    # 75 samples from the tone's start, the tone 0.4 % above the floored notch
    tone = deepest * 1.004
    n = np.arange(75)
    u, uh = 0.1 * np.sin(2 * np.pi * tone * n), 0.1 * np.sin(2 * np.pi * tone * (n - 0.5))
    y = simulate_half_sample(u, uh, caps, uneven) + 0.35 + 2e-5 * n / 400 + 1e-5 * np.cos(4 * np.pi * tone * n)

    pole = np.roots(biquad.coefficients(COUNTS)[1])
    pole = pole[np.argmax(pole.imag)]
    response = measure.tone_phasor(y, tone, pole, harmonics=2, drift=True) / measure.tone_phasor(u, tone)
    design = lambda f: biquad.continuous_response(f, COUNTS)  # noqa: E731
    floor, notch = measure.corrected_notch(design, response, tone)
    assert 20 * np.log10(1 / floor) == pytest.approx(expected, abs=0.5)
    assert notch / deepest == pytest.approx(1.0, abs=5e-4)
    assert 20 * np.log10(1 / abs(response)) < expected - 5


# notch from two tones on its flanks
def flanking_record(caps, uneven, noise=0.0):
    """The notch bench's run on the phase equations: the low tone, the high
    tone and the free ringing after the stop, with an output offset, a slow
    drift and, when asked, seeded noise."""
    from bakquad import notch
    change, stop = notch.boundaries()
    low, high = notch.LOW / notch.RATIO, notch.HIGH / notch.RATIO
    n = np.arange(notch.segments()[-1][1])

    def tone(m):
        phase = np.where(m < change, 2 * np.pi * low * m, 2 * np.pi * (low * change + high * (m - change)))
        return np.where(m < stop, notch.TONE_V * np.sin(phase), 0.0)

    u, uh = tone(n), tone(n - 0.5)
    uh[0] = 0.0
    y = simulate_half_sample(u, uh, caps, uneven) + 0.35 + 2e-5 * n / 100
    return y + noise * np.random.default_rng(7).standard_normal(n.size), u


def floored_notch(caps, uneven):
    """Depth (dB) and frequency of the deepest point of the phase equations."""
    m = np.arange(600)
    steps = np.where(m >= 40, 0.01, 0.0) + np.where(m >= 300, 0.01, 0.0)
    steps_half = np.where(m >= 41, 0.01, 0.0) + np.where(m >= 300, 0.01, 0.0)
    exact = measure.fit_half_sample(steps, steps_half, simulate_half_sample(steps, steps_half, caps, uneven))
    true = lambda f: measure.half_sample_response(*exact, f)  # noqa: E731
    grid = np.linspace(0.97 / 75.3, 1.03 / 75.3, 60001)
    deepest = grid[np.argmin(np.abs(true(grid)))]
    poles = np.roots(exact[2])
    return 20 * np.log10(abs(true(0.0)) / abs(true(deepest))), deepest, poles[np.argmax(poles.imag)]


def test_segment_phasors_of_two_tones_beside_ringing():
    pole = 0.986 * np.exp(2j * np.pi / 89.5)
    n = np.arange(110)
    low, high = 1 / 75.9, 1 / 75.2
    x = 0.3 + 4e-5 * n + 0.03 * (pole ** n * np.exp(0.7j)).real + 0.004 * (n >= 57) * (pole ** n * np.exp(-1j)).real
    x += np.where(n < 55, 2e-3 * np.cos(2 * np.pi * low * n - 0.8), 1e-3 * np.cos(2 * np.pi * high * n + 2.1))
    segments = [(3, 53, low), (57, 107, high)]
    (first, second), found = measure.segment_phasors(x, segments, pole, drift=True)
    assert first == pytest.approx(2e-3 * np.exp(-0.8j), abs=1e-12)
    assert second == pytest.approx(1e-3 * np.exp(2.1j), abs=1e-12)
    # the pole from a guess half a percent off in angle and radius
    guess = 0.99 * np.exp(2j * np.pi / 89.5 * 1.005)
    (first, second), found = measure.segment_phasors(x, segments, guess, drift=True, fit_pole=True)
    assert found == pytest.approx(pole, abs=1e-9)
    assert first == pytest.approx(2e-3 * np.exp(-0.8j), abs=1e-9)
    assert second == pytest.approx(1e-3 * np.exp(2.1j), abs=1e-9)
    # input tones alone, no ringing
    (tone,), none = measure.segment_phasors(0.1 * np.sin(2 * np.pi * low * n), [(0, 110, low)])
    assert tone == pytest.approx(-0.1j, abs=1e-12) and none is None


@pytest.mark.parametrize("segments", [[], [(3, 10, 0.013)], [(3, 60, 0.013), (50, 100, 0.0133)],
                                      [(3, 120, 0.013)], [(3, 60, 0.6)]])
def test_segment_phasors_refuse_bad_segments(segments):
    with pytest.raises(measure.MeasureError):
        measure.segment_phasors(np.ones(110), segments)


def test_segment_phasors_refuse_garbled_records():
    x = np.ones(110)
    with pytest.raises(measure.MeasureError):
        measure.segment_phasors(np.r_[x[:50], np.nan, x[51:]], [(3, 100, 0.013)])
    with pytest.raises(measure.MeasureError):
        measure.segment_phasors(np.ones((2, 55)), [(3, 50, 0.013)])
    with pytest.raises(measure.MeasureError):
        measure.segment_phasors(x, [(3, 100, 0.013)], fit_pole=True)


def test_flank_notch_takes_offset_and_slope():
    """A design response whose notch and slope both differ from the
    filter's: the two tones give the filter's notch exactly, where one tone
    with the design's slope misses it."""
    zero, floor = 0.9965 / 75.3, 3e-3
    true = lambda f: 2.4 * np.exp(0.4j) * (f / zero - 1) * 75.3 + 1j * floor * np.exp(0.4j)  # noqa: E731
    design = lambda f: 3.1 * np.exp(0.1j) * (f * 75.78 - 1) * 75.3  # noqa: E731
    low, high = 0.992 / 75.3, 1.001 / 75.3
    for tones in ([(low, true(low)), (high, true(high))], [(high, true(high)), (low, true(low))]):
        found, notch = measure.flank_notch(design, tones)
        assert found == pytest.approx(floor, rel=1e-6)
        assert notch == pytest.approx(zero, rel=1e-7)
    # a third tone on the same line changes nothing
    found, notch = measure.flank_notch(design, [(low, true(low)), (zero, true(zero)), (high, true(high))])
    assert (found, notch) == pytest.approx((floor, zero), rel=1e-6)
    single, _ = measure.corrected_notch(design, true(high), high)
    assert abs(20 * np.log10(single / floor)) > 3


def test_flank_notch_refuses_what_it_cannot_place():
    design = biquad.continuous_response
    low, high = 0.992 / 75.3, 1.001 / 75.3
    with pytest.raises(measure.MeasureError):
        measure.flank_notch(design, [(low, 1e-3)])
    with pytest.raises(measure.MeasureError):
        measure.flank_notch(design, [(low, 1e-3), (low, 2e-3)])
    with pytest.raises(measure.MeasureError):
        measure.flank_notch(design, [(low, 1e-3), (high, np.nan)])
    with pytest.raises(measure.MeasureError):
        measure.flank_notch(design, [(low, "garbled"), (high, 1e-3)])
    # tones 5 % below the design's notch, read as the design: no notch within reach
    far = [(f, design(f)) for f in (0.95 / 75.78, 0.951 / 75.78)]
    with pytest.raises(measure.MeasureError):
        measure.flank_notch(design, far)


@pytest.mark.parametrize("base,uneven", [({"D": 82.2, "Ci": 53.384}, 0.2),
                                         ({"Cb": 8.1, "Ce": 2.05, "Ci": 51.677}, 0.3)])
def test_notch_bench_estimate_on_a_moved_notch(base, uneven):
    """The notch bench's estimate on the phase equations of a biquad whose
    pole has moved by half a percent and whose notch lies 0.3 % below
    fclk/75.3 with a floor near 50 dB, the design's notch lying 0.63 %
    below it: one run of the two tones with its ringing, drift and 1 uV of
    noise."""
    from bakquad import notch
    COUNTS = FIRST_PLAN
    caps = dict(COUNTS, **base)
    expected, deepest, pole = floored_notch(caps, uneven)
    assert 45 < expected < 52 and -0.4 < (deepest * 75.3 - 1) * 100 < -0.3
    assert abs(np.angle(pole) / np.angle(notch.bench.design_pole()) - 1) > 4e-3

    y, u = flanking_record(caps, uneven, noise=1e-6)
    found = notch.estimate(y, u)
    assert 20 * np.log10(1 / found["floor"]) == pytest.approx(expected, abs=1.0)
    assert found["notch"] * 75.3 == pytest.approx(deepest * 75.3, abs=2e-4)
    assert found["pole"] == pytest.approx(pole, abs=2e-4)
    # neither tone alone reads the floor
    assert 20 * np.log10(1 / abs(found["low"])) < expected - 5
    assert 20 * np.log10(1 / abs(found["high"])) < expected - 5


def test_notch_bench_estimate_refuses_a_garbled_run():
    from bakquad import notch
    COUNTS = FIRST_PLAN
    y, u = flanking_record(dict(COUNTS, D=82.2, Ci=53.384), 0.2)
    with pytest.raises(measure.MeasureError):
        notch.estimate(y[:80], u[:80])
    with pytest.raises(measure.MeasureError):
        notch.estimate(np.where(np.arange(y.size) == 70, np.nan, y), u)
    # no tone at the input
    with pytest.raises((measure.MeasureError, ZeroDivisionError)):
        notch.estimate(y, np.zeros(u.size))


@pytest.mark.xfail(strict=True, reason="the single-tone correction takes the design's pole and slope as the "
                                       "filter's, which overstates the floor of a moved notch")
def test_single_tone_correction_on_a_moved_notch():
    from bakquad import notch
    COUNTS = FIRST_PLAN
    caps = dict(COUNTS, D=82.2, Ci=53.384)
    expected, deepest, _ = floored_notch(caps, 0.2)
    y, u = flanking_record(caps, 0.2)
    (first, stop, low), _ = notch.segments()
    response = measure.tone_phasor(y[first:stop], low, notch.bench.design_pole(), drift=True)
    response /= measure.tone_phasor(u[first:stop], low)
    floor, found = measure.corrected_notch(biquad.continuous_response, response, low)
    assert 20 * np.log10(1 / floor) == pytest.approx(expected, abs=1.0)
    assert found * 75.3 == pytest.approx(deepest * 75.3, abs=2e-4)


# ----------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------
def test_thd_of_known_harmonics():
    n = np.arange(2048)
    f = 1 / 106
    x = 0.2 + np.cos(2 * np.pi * f * n + 0.3) + 0.01 * np.cos(4 * np.pi * f * n) + 0.001 * np.sin(6 * np.pi * f * n)
    assert measure.thd_db(x, f) == pytest.approx(20 * np.log10(np.hypot(0.01, 0.001)), abs=1e-6)


def test_thd_refuses_harmonics_past_half_the_rate():
    with pytest.raises(measure.MeasureError):
        measure.thd_db(np.ones(100), 0.2, harmonics=5)
