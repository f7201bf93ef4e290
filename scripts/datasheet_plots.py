#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py   magnitude, offset and notch depth plots from the record
# ----------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import biquad, blocks, deck, model, notch  # noqa: E402
from bakquad.record import DRAWN, RecordError, bench_runs  # noqa: E402

SPEEDS = {0: ("1.28 MHz (speed 0)", "#3070b0"), 1: ("5.12 MHz (speed 1)", "#d07020")}
LIMIT_COLOUR = "#c02020"
SIZE = (6.0, 3.5)
DPI = 100


class PlotError(Exception):
    pass


def row(configuration, name):
    for entry in configuration["rows"]:
        if entry["name"] == name:
            if "limit" not in entry:
                raise PlotError(f"row {name} has no values in the record")
            return entry
    raise PlotError(f"row {name} is not in the record")


def corners(entries):
    order = []
    for entry in entries:
        if entry["corner"] not in order:
            order.append(entry["corner"])
    return order


def source(entries):
    """transistors, with the drawn blocks' netlists where every run agrees on them."""
    parts = []
    for cell, name in DRAWN.items():
        netlists = {entry.get(cell) for entry in entries}
        if len(netlists) == 1 and None not in netlists:
            parts.append(f"{name} {netlists.pop()}")
    if len(parts) == len(DRAWN) and all(part.endswith(" extracted") for part in parts):
        return "transistors, drawn blocks extracted"
    return ", ".join(["transistors"] + parts)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ----------------------------------------------------------------------
# Output offset over the mismatch samples
# ----------------------------------------------------------------------
def offset_histogram(configuration, path):
    entries = bench_runs(configuration, "model")
    limit = row(configuration, "output_offset")["limit"]
    values = [entry["figures"]["transistor_offset_mv"] for entry in entries]
    samples = max(entry.get("sample", 1) for entry in entries)

    bounds = [bound for bound in (limit["min"], limit["max"]) if bound is not None]
    low = math.floor(min(values + bounds) * 2) / 2 - 0.5
    high = math.ceil(max(values + bounds) * 2) / 2 + 0.5
    bins = [low + 0.2 * step for step in range(int(round((high - low) / 0.2)) + 1)]

    order = corners(entries)
    figure, axes = plt.subplots(1, len(order), figsize=SIZE, sharex=True, sharey=True)
    axes = list(axes) if len(order) > 1 else [axes]
    for axis, corner in zip(axes, order):
        groups = [[entry["figures"]["transistor_offset_mv"] for entry in entries
                   if entry["corner"] == corner and entry.get("speed") == speed] for speed in SPEEDS]
        axis.hist(groups, bins=bins, stacked=True, color=[colour for _, colour in SPEEDS.values()],
                  label=[label for label, _ in SPEEDS.values()])
        for bound in bounds:
            axis.axvline(bound, color=LIMIT_COLOUR, linestyle="--", linewidth=1)
        axis.text(0.04, 0.95, corner, transform=axis.transAxes, va="top", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(axis="y", linewidth=0.3)
    axes[0].set_ylabel("Samples", fontsize=9)
    axes[0].yaxis.get_major_locator().set_params(integer=True)
    axes[0].xaxis.get_major_locator().set_params(integer=True)
    figure.supxlabel("Output offset (mV)", fontsize=9, y=0.02)

    handles, labels = axes[0].get_legend_handles_labels()
    handles.append(plt.Line2D([], [], color=LIMIT_COLOUR, linestyle="--", linewidth=1))
    labels.append("limit on |mean| + 3 sigma")
    figure.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 0.875), ncol=3, fontsize=7, frameon=False)
    figure.suptitle(f"Output offset, {samples} mismatch samples a corner and speed\n"
                    f"{source(entries)}, sign-off run of {configuration['date'][:10]}", fontsize=9)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.8, bottom=0.15, wspace=0.08)
    save(figure, path)


# ----------------------------------------------------------------------
# Notch depth against corner
# ----------------------------------------------------------------------
def notch_depth(configuration, path):
    entries = bench_runs(configuration, "notch")
    limit = row(configuration, "notch_depth")["limit"]
    order = corners(entries)

    figure, axis = plt.subplots(figsize=SIZE)
    for speed, (label, colour) in SPEEDS.items():
        points = [(order.index(entry["corner"]), entry["figures"]["depth_db"])
                  for entry in entries if entry.get("speed") == speed]
        if points:
            axis.plot(*zip(*points), marker="o", color=colour, label=label)
    axis.axhline(limit["min"], color=LIMIT_COLOUR, linestyle="--", linewidth=1,
                 label=f"limit {limit['min']:g} dB")
    axis.set_xticks(range(len(order)), order)
    axis.set_xlim(-0.5, len(order) - 0.5)
    depths = [entry["figures"]["depth_db"] for entry in entries]
    axis.set_ylim(limit["min"] - 10, max(depths) + 10)
    axis.set_xlabel("Corner", fontsize=9)
    axis.set_ylabel("Notch depth (dB)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"Notch depth below the DC gain\n{source(entries)}, "
                   f"sign-off run of {configuration['date'][:10]}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# ----------------------------------------------------------------------
# Magnitude response: the model's curve and the transistors' notch
# ----------------------------------------------------------------------
def model_parameters(configuration, corner, speed):
    """The model's parameters from the first model run at a corner and speed."""
    for entry in bench_runs(configuration, "model"):
        if entry["corner"] == corner and entry.get("speed") == speed:
            return blocks.parameters(blocks.from_figures(entry["figures"]))
    raise PlotError(f"the record has no model run at {corner} speed {speed}")


def magnitude(configuration, path, corner="tt"):
    notches = [entry for entry in bench_runs(configuration, "notch") if entry["corner"] == corner]
    figure, axes = plt.subplots(1, len(SPEEDS), figsize=SIZE, sharey=True)
    dc_db = 20 * np.log10(abs(biquad.dc_gain()))
    for axis, (speed, (label, colour)) in zip(axes, SPEEDS.items()):
        fclk = deck.filter_clock(speed)
        f = np.linspace(fclk / 2000, fclk / 40, 2000)
        p = model_parameters(configuration, corner, speed)
        gain = np.abs(model.response(p, f / fclk))
        axis.plot(f / 1e3, 20 * np.log10(np.maximum(gain, 1e-6)), color=colour, linewidth=1, label="model")
        for entry in notches:
            if entry.get("speed") != speed:
                continue
            figures = entry["figures"]
            tones = notch.tone_frequencies(fclk)
            axis.plot([tone / 1e3 for tone in tones], [dc_db - figures["tone_low_db"], dc_db - figures["tone_high_db"]],
                      "k^", markersize=5, label="transistors, tones")
            axis.plot([figures["notch_hz"] / 1e3], [dc_db - figures["depth_db"]], "ko", markersize=4,
                      label="transistors, notch")
        axis.set_title(label, fontsize=8)
        axis.set_xlabel("Frequency (kHz)", fontsize=9)
        axis.set_ylim(-80, 10)
        axis.tick_params(labelsize=8)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("Gain (dB)", fontsize=9)
    axes[0].legend(fontsize=7, loc="lower left")
    entries = bench_runs(configuration, "notch")
    figure.suptitle(f"Magnitude response at {corner}: the model with block-bench parameters,\nthe notch on "
                    f"{source(entries)}; sign-off run of {configuration['date'][:10]}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet plots from the sign-off record.")
    parser.add_argument("record", nargs="?", default="doc/datasheet/signoff_record.json")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args(argv)

    try:
        configuration = json.loads(Path(args.record).read_text())["configurations"]["bakquad"]
        magnitude(configuration, Path(args.out) / "magnitude.png")
        offset_histogram(configuration, Path(args.out) / "offset_histogram.png")
        notch_depth(configuration, Path(args.out) / "notch_depth.png")
    except (OSError, KeyError, json.JSONDecodeError, PlotError, RecordError) as error:
        print(f"datasheet_plots: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: wrote {args.out}/magnitude.png, offset_histogram.png and notch_depth.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
