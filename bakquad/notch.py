# ----------------------------------------------------------------------
# notch.py   notch from two tones on its flanks, one run
# ----------------------------------------------------------------------
"""The tone starts at LOW of fclk/75.3, moves phase-continuous to HIGH,
and then stops, so that the poles ring freely for the last samples of the
run. Each tone's phasor at the phi2 falls is fitted beside that ringing,
whose pole is fitted over the whole record, and the two phasors set the
offset and the slope of the response near the notch."""

from dataclasses import replace

import numpy as np

from bakquad import bench, biquad, deck, measure

TONE_V = 0.1
RATIO = 75.3
LOW, HIGH = 1 - 0.008, 1 + 0.001

# samples: settling after the tone's start, each tone's record, those
# left out after the change of frequency and after the stop, and the
# free ringing
SETTLE = 3
SEGMENT = 36
GAP = 1
STOP_GAP = 2
FREE = 14

# terms fitted beside the tones and the ringing
HARMONICS = 1
DRIFT = True


def tone_frequencies(fclk):
    return LOW * fclk / RATIO, HIGH * fclk / RATIO


def boundaries():
    """Samples at whose phase 2 the frequency changes and the tone stops."""
    change = SETTLE + SEGMENT
    return change, change + GAP + SEGMENT


def sources(speed):
    """Tone sources for the deck: the low tone, the high tone from the
    change and the stop."""
    fclk = deck.filter_clock(speed)
    return schedule(speed, tone_frequencies(fclk), boundaries())


def schedule(speed, frequencies, changes):
    """Tone sources for tones that follow one another, phase-continuous,
    from the middle of phase 2 of cycle 0, each later one from the middle
    of phase 2 of the cycle given in changes, the last entry of which stops
    the tone. Each source that starts late carries the phase of the one it
    replaces and is paired so that the pair sums to zero before it starts:
    a tone with the cancellation of the one before it, and the last
    cancellation with a step that the stop takes away. Returns the input
    source, the tone sources and the start time."""
    start = deck.mid_phase(speed, 0, 2)
    times = [start] + [deck.mid_phase(speed, cycle, 2) for cycle in changes]
    phases = [0.0]
    for frequency, begin, end in zip(frequencies, times, times[1:]):
        phases.append((phases[-1] + 360 * frequency * (end - begin)) % 360)

    vin = f"sin({deck.AGND} {TONE_V} {frequencies[0]:.9e} {start:.6e})"
    tones = []
    for index, frequency in enumerate(frequencies):
        at, phase = times[index + 1], phases[index + 1]
        if index + 1 < len(frequencies):
            tones.append(f"sin(0 {TONE_V} {frequencies[index + 1]:.9e} {at:.6e} 0 {phase:.6f})")
        tones.append(f"sin(0 {TONE_V} {frequency:.9e} {at:.6e} 0 {phase + 180:.6f})")
    held = TONE_V * np.sin(np.radians(phases[-1]))
    tones.append(f"pulse({held:.9e} 0 {times[-1]:.6e} 1n 1n 1 2)")
    return vin, tuple(tones), start


def segments():
    """Sample ranges of the two tones and of the free ringing, counted from
    the first phi2 fall after the tone's start."""
    change, stop = boundaries()
    return [(SETTLE, change, LOW / RATIO), (change + GAP, stop, HIGH / RATIO),
            (stop + STOP_GAP, stop + STOP_GAP + FREE, None)]


def cycles():
    return segments()[-1][1] + 1


def phase2_record(t, phi2, vdd, speed, start, count):
    """phi2 falls from the first after the tone's start, count of them."""
    falls = measure.crossings(t, phi2, vdd / 2, falling=True)
    falls = falls[falls > start]
    if falls.size < count:
        raise deck.RunError(f"{falls.size} phase-2 samples after the tone's start, {count} expected")
    # the first fall must end the phase in which the tone starts
    if falls[0] - start > 0.75 / deck.filter_clock(speed):
        raise deck.RunError("the first phi2 fall lies more than a phase after the tone's start")
    return falls[:count]


def flank_run(speed, vdd, folder, name="flank"):
    """Both tones in one run; the figures of the notch bench."""
    vin, tones, start = sources(speed)
    run = deck.Transient(speed, cycles(), vin, tones, save=("vout", "phi2", "insrc", "xdut." + bench.BIAS_NODE),
                         xtrtol=deck.XTRTOL)
    # states preset from the charge balance for a settled output at agnd,
    # so that the offset's ringing under the tones is small
    held, preset_s = deck.balanced_start(run, vdd, 0.0, folder)
    run = replace(run, held=held)
    (t, (vout, phi2, source, vnr, _)), seconds, points = deck.run(run, folder, name)
    seconds += preset_s
    bench.check_bias(t, vnr)
    if float(np.interp(start, t, phi2)) < vdd / 2:
        raise deck.RunError("the tone did not start in phase 2: the clock phase after reset has moved")

    falls = phase2_record(t, phi2, vdd, speed, start, segments()[-1][1])
    y, u = measure.sample(t, vout, falls), measure.sample(t, source, falls)
    found = estimate(y, u)

    fclk = deck.filter_clock(speed)
    dc = abs(biquad.dc_gain())
    return {"depth_db": 20 * np.log10(dc / found["floor"]),
            "freq_error_pct": (found["notch"] * RATIO - 1) * 100,
            "notch_hz": found["notch"] * fclk,
            "tone_low_db": 20 * np.log10(dc / abs(found["low"])),
            "tone_high_db": 20 * np.log10(dc / abs(found["high"])),
            "pole_shift_pct": (np.angle(found["pole"]) / np.angle(bench.design_pole()) - 1) * 100,
            "cpu_s": seconds, "points": points}


def estimate(y, u):
    """Floor and frequency (fraction of the clock) of the notch from the
    output and input samples of a run, with each tone's response and the
    fitted pole."""
    parts = segments()
    outputs, pole = measure.segment_phasors(y, parts, bench.design_pole(), HARMONICS, DRIFT, fit_pole=True)
    inputs, _ = measure.segment_phasors(u, parts)
    low, high = (out / into for out, into in zip(outputs, inputs))
    floor, notch = measure.flank_notch(biquad.continuous_response, [(parts[0][2], low), (parts[1][2], high)])
    return {"floor": floor, "notch": notch, "low": low, "high": high, "pole": pole}
