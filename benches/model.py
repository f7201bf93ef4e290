#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   whole-filter output offset on transistors, and the product
#            model with its parameters from block benches, per sample
# ----------------------------------------------------------------------
"""transistor_offset_mv is the whole filter on transistors with the run's
mismatch, and read_step_mv the mean move of vout from 1 ns before p2e
falls to phi2's fall over the same window. phi2_lead_ns, release_delay_ns
and release_margin_ns are the least time over that window from phi2's
fall to p2e's, from p2e's to the damped integrator's plate-B releases
(p2d), and from those to p2's.

The block benches (bakquad/blocks.py) then run at the same corner with the
kit's mismatch off, once for each set of models, cells, speed and supply
(blocks_shared is 1 where a sample read the figures that another sample's
block runs made, and cpu_s is then this sample's own), and the product
model (bakquad/model.py) takes their figures: model_offset_mv,
offset_error_mv (model less transistors), notch_error_pct and thd_db are
from the model. The model gives the systematic mean, the same for every
sample of a corner.

With --blocks-only (make model) the whole-filter transient is left out,
and with it transistor_offset_mv and offset_error_mv."""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, blocks, deck, measure, model, spread  # noqa: E402

WINDOW = 6
SETTLE = 0
AGREE_V = 0.05e-3
READ_LEAD = 1e-9
NOTCH_RATIO = 75.3        # the specification's notch, fclk/75.3
THD_AMPLITUDE = 0.15      # 300 mVpp
THD_RATIO = 106           # the full-scale tone of the headroom run, where vout swings most
LONG_FROM = (60, 150, 250)  # periods from which a long run is read

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--blocks-only", action="store_true", help="block benches and model, no whole-filter run")
args = parser.parse_args()

speed, vdd, folder = bench.environment()


def model_figures():
    """Block benches at this corner, mismatch off, and the model. Returns
    the blocks, the figures and the blocks' CPU seconds spent in this run
    (none where another sample's runs made them)."""
    found, made_in = blocks.run_once(folder / "blocks", speed, vdd)
    shared = made_in != str(folder / "blocks")
    if shared:
        print(f"model: block figures read from the runs in {made_in}", file=sys.stderr)
    p = blocks.parameters(found)
    sigma, from_ota, from_switches = spread.output_sigma(found.balance, vdd)
    print("model: model_offset_mv, offset_error_mv, notch_error_pct and thd_db are from the model "
          "with block-bench parameters at this corner, mismatch off", file=sys.stderr)
    return found, {
        "model_offset_mv": model.offset(p) * 1e3,
        "notch_error_pct": (model.notch(p) * NOTCH_RATIO - 1) * 100,
        # the part of it that OTA2's lag behind vin through Ci moves
        "notch_lag_shift_pct": (model.notch(p) / model.notch(replace(p, lag1=0.0, lag2=0.0)) - 1) * 100,
        "thd_db": model.thd(p, THD_AMPLITUDE, 1 / THD_RATIO),
        # an estimate from the kit's mismatch coefficients (bakquad/spread.py)
        "model_sigma_mv": sigma * 1e3, "model_sigma_ota_mv": from_ota * 1e3,
        "model_sigma_switches_mv": from_switches * 1e3,
        "block_charge_fc": found.charge_c * 1e15,
        "block_balance_mv_per_mv": found.balance,
        "block_read_step_mv": found.read_step_v * 1e3,
        "block_ota_gain_db": 20 * np.log10(found.gain[0.0]),
        "block_ota_gain_low_db": 20 * np.log10(found.gain[-0.2]),
        "block_ota_gain_high_db": 20 * np.log10(found.gain[0.2]),
        "block_crossover_mhz": found.crossover_hz / 1e6,
        "block_phase_margin_deg": found.phase_margin_deg,
        "block_switch_ohm": found.switch_ohm,
        "block_phase2_ns": found.phase_s * 1e9,
        "block_settle": p.settle2,
        "block_lag1": found.lag1, "block_lag2": found.lag2,
        **{name: found.strays[capacitor] * 1e15 for capacitor, name in blocks.STRAYS.items()},
        "block_cpu_s": found.cpu_s,
        "block_points": found.points,
        "blocks_shared": int(shared),
    }, 0.0 if shared else found.cpu_s


if args.blocks_only:
    found, figures, block_cpu_s = model_figures()
    bench.report(**figures, cpu_s=block_cpu_s)
    sys.exit(0)

# The model's offset and a short run of the same deck preset the states
# from the charge balance, so that the loop starts near where it settles.
# A run of periods (parameter periods, outside CI) checks the short
# run against one that has settled.
long_periods = int(float(os.environ.get("SIGNOFF_PERIODS", "0")))

# The sources of vin and agnd may be changed (parameters source_ohm and
# agnd_ohm, outside CI) to give the offset's dependence on them.
sources = {"source_ohm": float(os.environ.get("SIGNOFF_SOURCE_OHM", "1000")),
           "agnd_ohm": float(os.environ.get("SIGNOFF_AGND_OHM", "100"))}

found, figures, block_cpu_s = model_figures()
save = ("vout", "phi2", "agnd", "xdut." + bench.BIAS_NODE, "xdut.p2e", "xdut.xdamp.p2d", "xdut.p2")
run = deck.Transient(speed, SETTLE + 2 * WINDOW, save=save, xtrtol=deck.OFFSET_XTRTOL, **sources)
held, preset_s = deck.balanced_start(run, vdd, figures["model_offset_mv"] * 1e-3, folder)
run = replace(run, held=held)
(t, (vout, phi2, agnd, vnr, p2e, p2d, p2, _)), seconds, points = deck.run(run, folder, "offset")
bench.check_bias(t, vnr)

# phase-2 samples against the analog ground at the same instants
edges = measure.crossings(t, phi2, vdd / 2, falling=True)
edges = edges[edges > deck.mid_phase(speed, SETTLE, 2) - 0.5 / deck.filter_clock(speed)]
if edges.size < 2 * WINDOW:
    raise deck.RunError(f"{edges.size} phase-2 samples, {2 * WINDOW} needed")
error = measure.sample(t, vout, edges) - measure.sample(t, agnd, edges)

# The preset leaves the loop ringing, so each window fits a constant
# beside the free ringing of the design's poles.
pole = bench.design_pole()
first = measure.constant_beside_ringing(error[:WINDOW], pole)
second = measure.constant_beside_ringing(error[WINDOW:2 * WINDOW], pole)
if abs(second - first) > AGREE_V:
    raise deck.RunError(f"offset windows differ by {abs(second - first) * 1e3:.3f} mV: not settled")

# The next stage reads vout as phi2 falls, C1b samples it as p2e falls:
# the read step is the output's move between them, against vout 1 ns
# before p2e falls, while phase 2 still holds.
span = 0.25 / deck.filter_clock(speed)
reads = edges[WINDOW:2 * WINDOW]
ends = measure.matched_edges(reads, measure.crossings(t, p2e, vdd / 2, falling=True), span)
read_step = measure.read_steps(t, vout, reads, ends, lead=READ_LEAD, span=span).mean()

# order of phase 2's falls on the filter's own loads: phi2, p2e, the
# damped integrator's plate-B releases, p2
releases = measure.matched_edges(ends, measure.crossings(t, p2d, vdd / 2, falling=True), span)
lates = measure.matched_edges(ends, measure.crossings(t, p2, vdd / 2, falling=True), span)
order = {"phi2_lead_ns": (ends - reads).min() * 1e9, "release_delay_ns": (releases - ends).min() * 1e9,
         "release_margin_ns": (lates - releases).min() * 1e9}

figures["read_step_mv"] = read_step * 1e3
figures |= order
figures["offset_error_mv"] = figures["model_offset_mv"] - second * 1e3
ring = error[:2 * WINDOW] - second
bench.report(transistor_offset_mv=second * 1e3, window_change_mv=(second - first) * 1e3,
             ring_mv=float(np.max(np.abs(ring))) * 1e3, **figures,
             cpu_s=seconds + preset_s + block_cpu_s, preset_cpu_s=preset_s, points=points)

if long_periods:
    if long_periods < LONG_FROM[-1] + 2 * WINDOW:
        raise deck.RunError(f"a run of {long_periods} periods is too short to read from period {LONG_FROM[-1]}")
    run = replace(run, cycles=long_periods, save=save[:4])
    (t, (vout, phi2, agnd, vnr, _)), seconds, points = deck.run(run, folder, "long")
    bench.check_bias(t, vnr)
    edges = measure.crossings(t, phi2, vdd / 2, falling=True)
    edges = edges[edges > deck.mid_phase(speed, 0, 2) - 0.5 / deck.filter_clock(speed)]
    if edges.size < long_periods - 1:
        raise deck.RunError(f"{edges.size} phase-2 samples in the long run, {long_periods - 1} expected")
    error = measure.sample(t, vout, edges) - measure.sample(t, agnd, edges)
    for start in LONG_FROM:
        settled = measure.constant_beside_ringing(error[start:], pole)
        bench.report(**{f"long_offset_from_{start}_mv": settled * 1e3,
                        f"long_less_short_from_{start}_mv": (settled - second) * 1e3})
    bench.report(long_cpu_s=seconds, long_points=points)
