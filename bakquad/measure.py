# ----------------------------------------------------------------------
# measure.py   measurements on simulated waveforms
# ----------------------------------------------------------------------
import numpy as np
from scipy import optimize


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def _series(*arrays):
    out = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in out) or len({array.size for array in out}) != 1:
        raise MeasureError("waveforms must be one-dimensional and of equal length")
    if out[0].size < 2 or not all(np.all(np.isfinite(array)) for array in out):
        raise MeasureError("waveforms must hold two or more finite points")
    return out


# ---------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------

def crossings(t, v, level, falling=True):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t, v = _series(t, v)
    above = v > level
    index = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """v at the given times, each of which must lie inside the run."""
    t, v = _series(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no sampling instants")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(times, t, v)


def matched_edges(reads, ends, span):
    """For each read instant, the one end edge within span of it (before
    or after). A read with none or with two fails."""
    reads = np.asarray(reads, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if reads.size == 0 or span <= 0:
        raise MeasureError("no read instants, or no span to pair them in")
    matched = []
    for read in reads:
        near = ends[np.abs(ends - read) < span]
        if near.size != 1:
            raise MeasureError(f"{near.size} end edges within {span:.3e} s of the read at {read:.6e} s")
        matched.append(near[0])
    return np.array(matched)


def read_steps(t, v, reads, ends, lead=1e-9, span=50e-9):
    """v at each read instant less v lead before its paired end edge
    (the sampling instant of the stage that drives v)."""
    held = matched_edges(reads, ends, span) - lead
    return sample(t, v, reads) - sample(t, v, held)


# ---------------------------------------------------------------------
# Tones and responses
# ---------------------------------------------------------------------

def tone(samples, cycles_per_sample):
    """Amplitude and phase (radians, cosine reference) of one tone, by a
    least-squares fit of a cosine, a sine and a constant."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("a tone needs eight or more finite samples")
    if not 0 < cycles_per_sample < 0.5:
        raise MeasureError("tone frequency must lie between 0 and half the sample rate")
    n = np.arange(samples.size)
    basis = np.column_stack([np.cos(2 * np.pi * cycles_per_sample * n), np.sin(2 * np.pi * cycles_per_sample * n), np.ones(n.size)])
    (a, b, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a))


def fit_second_order(u, y):
    """Numerator and denominator (descending powers of z, denominator monic)
    of the second-order system that maps the samples u onto y, by the
    equation error y[n] + a1 y[n-1] + a2 y[n-2] = b0 u[n] + b1 u[n-1] + b2 u[n-2] + c.
    The constant c takes up any output offset."""
    u, y = _series(u, y)
    if u.size < 12:
        raise MeasureError("a second-order fit needs twelve or more samples")
    rows = np.column_stack([-y[1:-1], -y[:-2], u[2:], u[1:-1], u[:-2], np.ones(u.size - 2)])
    (a1, a2, b0, b1, b2, _), *_ = np.linalg.lstsq(rows, y[2:], rcond=None)
    return np.array([b0, b1, b2]), np.array([1.0, a1, a2])


def fit_half_sample(u, uh, y):
    """Second-order fit of a sampled-data stage whose input also acts at the
    half period: uh[n] is the input at the end of the phase before sample n.
    y[n] + a1 y[n-1] + a2 y[n-2] = b0 u[n] + b1 u[n-1] + b2 u[n-2] + h0 uh[n] + h1 uh[n-1] + c.
    Returns (b0, b1, b2), (h0, h1) and (1, a1, a2)."""
    u, uh, y = _series(u, uh, y)
    if u.size < 16:
        raise MeasureError("a half-sample fit needs sixteen or more samples")
    columns = [-y[1:-1], -y[:-2], u[2:], u[1:-1], u[:-2], uh[2:], uh[1:-1], np.ones(u.size - 2)]
    rows = np.column_stack(columns)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise MeasureError("the input does not tell the sample and half-sample paths apart")
    (a1, a2, b0, b1, b2, h0, h1, _), *_ = np.linalg.lstsq(rows, y[2:], rcond=None)
    return np.array([b0, b1, b2]), np.array([h0, h1]), np.array([1.0, a1, a2])


def half_sample_response(numerator, half, denominator, cycles_per_sample):
    """Response of a fit_half_sample model to a continuous tone."""
    z = np.exp(2j * np.pi * np.asarray(cycles_per_sample, dtype=float))
    top = numerator[0] + numerator[1] / z + numerator[2] / z**2 + (half[0] + half[1] / z) / np.sqrt(z)
    return top / (1 + denominator[1] / z + denominator[2] / z**2)


def response_notch(response, guess, span=0.2):
    """Frequency of the deepest point of response within guess (1 +/- span)."""
    grid = np.linspace(guess * (1 - span), guess * (1 + span), 4001)
    for _ in range(3):
        best = grid[np.argmin(np.abs(response(grid)))]
        step = grid[1] - grid[0]
        if best in (grid[0], grid[-1]):
            raise MeasureError("no notch inside the searched band")
        grid = np.linspace(best - step, best + step, 401)
    return float(grid[np.argmin(np.abs(response(grid)))])


def tone_phasor(samples, cycles_per_sample, pole=None, harmonics=1, drift=False):
    """Complex amplitude X of a tone, samples = Re(X exp(2j pi f n)) + ...,
    fitted beside a constant, the tone's harmonics up to the given order,
    when a pole (complex, per sample) is given its free ringing, and when
    asked for a slow linear drift."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 12 or not np.all(np.isfinite(samples)):
        raise MeasureError("a tone needs twelve or more finite samples")
    if not 0 < cycles_per_sample * harmonics < 0.5:
        raise MeasureError("the tone and its harmonics must lie between 0 and half the sample rate")
    n = np.arange(samples.size)
    columns = []
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * cycles_per_sample * n), np.sin(2 * np.pi * order * cycles_per_sample * n)]
    if pole is not None:
        ring = complex(pole) ** n
        columns += [ring.real, ring.imag]
    columns.append(np.ones(n.size))
    if drift:
        columns.append(n.astype(float))
    (a, b, *_), *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return complex(a, -b)


def thd_db(samples, cycles_per_sample, harmonics=5):
    """Total harmonic distortion (dB) of a tone: the root sum of the
    amplitudes of harmonics 2 to the given order over the fundamental's,
    all fitted together beside a constant."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * harmonics or not np.all(np.isfinite(samples)):
        raise MeasureError("a THD needs four finite samples or more for each fitted term")
    if not 0 < cycles_per_sample * harmonics < 0.5:
        raise MeasureError("the tone and its harmonics must lie between 0 and half the sample rate")
    n = np.arange(samples.size)
    columns = [np.ones(n.size)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * cycles_per_sample * n), np.sin(2 * np.pi * order * cycles_per_sample * n)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    amplitudes = np.hypot(coef[1::2], coef[2::2])
    if amplitudes[0] == 0:
        raise MeasureError("no fundamental in the record")
    return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def corrected_notch(response, measured, cycles_per_sample):
    """Notch of a fitted response corrected by a tone measured near it. The
    fit's error at the tone is taken as constant across the notch, so the
    floor is the least |response(f) + error|. Returns the floor and its
    frequency."""
    error = complex(measured) - complex(response(cycles_per_sample))
    if not np.isfinite(error):
        raise MeasureError("the measured tone or the fitted response is not finite")
    shifted = lambda f: response(f) + error  # noqa: E731
    notch = response_notch(shifted, cycles_per_sample)
    return float(abs(shifted(notch))), notch


def segment_phasors(samples, segments, pole=None, harmonics=1, drift=False, fit_pole=False):
    """Complex amplitudes of tones that follow one another in one record.
    Each segment is (first, stop, cycles_per_sample), a range of sample
    indices, and samples outside every segment are left out. A segment
    whose frequency is None holds no tone. Each tone is fitted with its
    harmonics inside its own segment, beside a constant, a drift when asked
    for, and when a pole is given its free ringing, which runs through the
    record and starts afresh at each later segment. With fit_pole the pole
    is fitted as well, from the one given. Every phase is referred to
    sample 0. Returns the phasors of the segments that hold a tone, and the
    pole."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("a record must be one-dimensional and finite")
    n = np.arange(samples.size)
    keep = np.zeros(samples.size, dtype=bool)
    for first, stop, frequency in segments:
        if not 0 <= first < stop <= samples.size or stop - first < 12:
            raise MeasureError(f"segment {first}:{stop} needs twelve or more samples inside the record")
        if frequency is not None and not 0 < frequency * harmonics < 0.5:
            raise MeasureError("each tone and its harmonics must lie between 0 and half the sample rate")
        keep[first:stop] = True
    if any(later[0] < earlier[1] for earlier, later in zip(segments, segments[1:])):
        raise MeasureError("segments must follow one another without overlap")
    tones = [segment for segment in segments if segment[2] is not None]
    if not tones:
        raise MeasureError("no segment holds a tone")
    if fit_pole and pole is None:
        raise MeasureError("a fitted pole needs a first guess")

    def basis(ring_pole):
        columns = []
        for first, stop, frequency in tones:
            inside = (n >= first) & (n < stop)
            for order in range(1, harmonics + 1):
                columns += [inside * np.cos(2 * np.pi * order * frequency * n),
                            inside * np.sin(2 * np.pi * order * frequency * n)]
        if ring_pole is not None:
            ring = complex(ring_pole) ** (n - segments[0][0])
            columns += [ring.real, ring.imag]
            # fresh start of the ringing at each later tone
            for first, _, _ in segments[1:]:
                columns += [(n >= first) * ring.real, (n >= first) * ring.imag]
        columns.append(np.ones(n.size))
        if drift:
            columns.append(n / samples.size)
        return np.column_stack(columns)[keep]

    def solve(ring_pole):
        rows = basis(ring_pole)
        if np.linalg.matrix_rank(rows) < rows.shape[1]:
            raise MeasureError("the record does not tell the fitted terms apart")
        coefficients, *_ = np.linalg.lstsq(rows, samples[keep], rcond=None)
        return coefficients, rows @ coefficients - samples[keep]

    if fit_pole:
        guess = np.log(complex(pole))
        scale = max(np.ptp(samples[keep]), 1e-12)
        found = optimize.least_squares(lambda s: solve(np.exp(complex(*s)))[1] / scale, [guess.real, guess.imag],
                                       x_scale=1e-3, xtol=1e-12, ftol=1e-12, gtol=1e-12)
        pole = np.exp(complex(*found.x))
        if not found.success or abs(np.log(pole) - guess) > 0.2 * abs(guess.imag):
            raise MeasureError(f"the fitted pole {pole:.5f} lies far from its guess {np.exp(guess):.5f}")
    coefficients, _ = solve(pole)
    step = 2 * harmonics
    phasors = [complex(coefficients[k * step], -coefficients[k * step + 1]) for k in range(len(tones))]
    return phasors, (None if pole is None else complex(pole))


def flank_notch(response, tones, widen=0.5):
    """Notch of a design's response corrected by tones measured on both
    sides of it. The difference between each measured tone and the design
    is fitted by a straight line in frequency, which takes up both the
    offset and the slope of the response near the notch, and the floor is
    the least |response(f) + difference(f)|. tones holds (cycles_per_sample,
    measured response) pairs, two or more. The notch must lie within the
    tones' span widened by the given fraction of it on either side.
    Returns the floor and its frequency."""
    try:
        frequency = np.array([float(f) for f, _ in tones])
        measured = np.array([complex(h) for _, h in tones])
    except (TypeError, ValueError):
        raise MeasureError("tones must be (frequency, response) pairs") from None
    if frequency.size < 2 or np.unique(frequency).size != frequency.size:
        raise MeasureError("two or more tones at distinct frequencies are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))):
        raise MeasureError("the measured tones must be finite")
    centre, span = frequency.mean(), np.ptp(frequency)
    error = measured - response(frequency)
    rows = np.column_stack([np.ones(frequency.size), frequency - centre])
    (offset, slope), *_ = np.linalg.lstsq(rows.astype(complex), error, rcond=None)
    corrected = lambda f: response(f) + offset + slope * (np.asarray(f) - centre)  # noqa: E731
    reach = (0.5 + widen) * span
    notch = response_notch(corrected, centre, span=reach / centre)
    return float(abs(corrected(notch))), notch


def constant_beside_ringing(samples, pole):
    """The constant under the free ringing of a known pole."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 6 or not np.all(np.isfinite(samples)):
        raise MeasureError("a constant needs six or more finite samples")
    ring = pole ** np.arange(samples.size)
    basis = np.column_stack([ring.real, ring.imag, np.ones(samples.size)])
    (*_, constant), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(constant)


def notch_of(numerator):
    """Notch frequency (fraction of the sample rate) and zero radius of a
    second-order numerator with complex zeros."""
    zeros = np.roots(numerator)
    if zeros.size != 2 or abs(zeros[0].imag) < 1e-12:
        raise MeasureError("the numerator has no complex zero pair")
    zero = zeros[np.argmax(zeros.imag)]
    return float(np.angle(zero) / (2 * np.pi)), float(abs(zero))


def depth_db(numerator, denominator, cycles_per_sample):
    """Gain at a frequency below the DC gain, in dB (positive is below)."""
    z = np.exp(2j * np.pi * cycles_per_sample)
    dc = np.polyval(numerator, 1.0) / np.polyval(denominator, 1.0)
    at = np.polyval(numerator, z) / np.polyval(denominator, z)
    if dc == 0:
        raise MeasureError("zero DC gain")
    return float(20 * np.log10(abs(dc) / max(abs(at), 1e-300)))


# ---------------------------------------------------------------------
# Settling windows
# ---------------------------------------------------------------------

def window_means(samples, period, periods=1, count=2):
    """Means of the last count windows, each periods ring periods long
    (period in samples), oldest first."""
    samples = np.asarray(samples, dtype=float)
    if period <= 0 or periods < 1:
        raise MeasureError("ring period and window must be positive")
    length = int(round(periods * period))
    if length < 1 or samples.size < count * length or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{count} windows of {length} samples need more than the {samples.size} samples given")
    ends = samples.size - length * np.arange(count)[::-1]
    return np.array([samples[end - length:end].mean() for end in ends])


# ---------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------

def tian_loop_gain(first, second):
    """Loop gain from the two injections of a Tian probe: a voltage source
    between the driver node x and the load node y (first run, 1 V), and a
    current into x (second run, 1 A). Each run gives (v(x), v(y), i), with i
    the current that flows through the voltage source from x to y."""
    vx1, vy1, i1 = (np.asarray(part, dtype=complex) for part in first)
    vx2, _, i2 = (np.asarray(part, dtype=complex) for part in second)
    gain = (vx1 * (i2 - 1) - vx2 * i1) / (vx2 * i1 - vy1 * (i2 - 1))
    driver = -(gain * vy1 + vx1) / i1
    load = vy1 / i1
    return gain * load / (load + driver)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a loop gain T (closed loop 1/(1 + T)),
    given as complex values over rising frequencies. T must start above
    one and cross one exactly once."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.size != loop_gain.size or freq.size < 3:
        raise MeasureError("loop gain needs three or more points, one for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))) or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain needs finite values over rising frequencies")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    if np.any(magnitude[below[0]:] > 1):
        raise MeasureError("loop gain crosses one more than once")
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    i = below[0]
    x0, x1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    weight = x0 / (x0 - x1)
    crossing = phase[i - 1] + weight * (phase[i] - phase[i - 1])
    return float(180 + np.degrees(crossing)), float(np.exp(np.log(freq[i - 1]) + weight * (np.log(freq[i]) - np.log(freq[i - 1]))))


def worst(values, lowest=True):
    """Worst of several figures: the lowest, or the highest."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite figure to choose from")
    return min(values) if lowest else max(values)
