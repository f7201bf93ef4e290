#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_report.py   figures and magnitude plot of make model
# ----------------------------------------------------------------------
"""Reads the model_blocks runs that make model leaves (one a corner, one
speed, mismatch off), rebuilds the model's parameters from the printed
block figures, and writes model.md (a table of the model's figures and
its parameters), model.json and magnitude.png beside the runs. Every
figure here is from the model."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import blocks, deck, model, record  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_speed_(?P<speed>\d+)(?:\.0)?$")
SHOWN = [("model_offset_mv", "Output offset", "mV"), ("model_sigma_mv", "Offset sigma, mismatch estimate", "mV"),
         ("notch_error_pct", "Notch error against fclk/75.3", "%"),
         ("notch_lag_shift_pct", "Notch moved by OTA2's lag", "%"),
         ("thd_db", "THD, 300 mVpp at fclk/106", "dB"), ("block_charge_fc", "Charge returned to sn a period", "fC"),
         ("block_read_step_mv", "Output read step", "mV"), ("block_balance_mv_per_mv", "Offset per OTA1 offset", "mV/mV"),
         ("block_ota_gain_db", "OTA gain at agnd", "dB"), ("block_crossover_mhz", "OTA loop crossover", "MHz"),
         ("block_phase_margin_deg", "OTA loop phase margin", "deg"),
         ("block_switch_ohm", "C1 input switch", "ohm"), ("block_settle", "Settling left of a phase", ""),
         ("block_lag1", "OTA2's lag behind Ci's input, phase 1", "periods"),
         ("block_lag2", "OTA2's lag behind Ci's input, phase 2", "periods"),
         ("block_c1a_stray_ff", "Coupling added to C1a", "fF"), ("block_c2_stray_ff", "Coupling added to C2", "fF"),
         ("block_cpu_s", "Block benches' CPU time", "s")]


def read_runs(folder, speed):
    bench = Path(folder) / "spec" / "model_blocks"
    if not bench.is_dir():
        raise FileNotFoundError(f"{bench} is missing: run make model")
    found = {}
    for run in sorted(bench.iterdir()):
        match = FOLDER.match(run.name)
        if not match or int(match["speed"]) != speed:
            continue
        figures, _ = record.read_command_log(run / "command.log")
        found[match["corner"]] = {name: values[-1] for name, values in figures.items()}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FileNotFoundError(f"no model_blocks run at speed {speed} for {', '.join(missing)} in {bench}")
    return {corner: found[corner] for corner in CORNERS}


def table(runs, speed):
    lines = [f"# Product model, speed {speed} (fclk {deck.filter_clock(speed) / 1e6:g} MHz)", "",
             "From the model (bakquad/model.py) with its parameters from block benches at each corner, "
             "the kit's mismatch off (make model).", "",
             "| Figure | Unit | " + " | ".join(runs) + " |", "|---|---|" + "---|" * len(runs)]
    for name, label, unit in SHOWN:
        lines.append(f"| {label} | {unit} | " + " | ".join(f"{runs[corner][name]:.4g}" for corner in runs) + " |")
    return "\n".join(lines) + "\n"


def plot(runs, speed, path):
    fclk = deck.filter_clock(speed)
    f = np.linspace(fclk / 2000, fclk / 40, 1500)
    figure, axis = plt.subplots(figsize=(6.0, 3.5))
    for corner, figures in runs.items():
        p = blocks.parameters(blocks.from_figures(figures))
        gain = np.abs(model.response(p, f / fclk))
        axis.plot(f / 1e3, 20 * np.log10(np.maximum(gain, 1e-6)), label=corner, linewidth=1)
    axis.set_xlabel("Frequency (kHz)", fontsize=9)
    axis.set_ylabel("Gain (dB)", fontsize=9)
    axis.set_ylim(-70, 40)
    axis.tick_params(labelsize=8)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Magnitude response from the model, speed {speed}, fclk {fclk / 1e6:g} MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def comparison(runs, plain, speed, fault):
    lines = [f"# Model figures with {fault} planted, speed {speed}", "",
             "From the model with its parameters from block benches on the schematic at each corner, "
             "the kit's mismatch off (scripts/fault_model.sh): without the fault, with it.", "",
             "| Figure | Unit | " + " | ".join(f"{corner} without | {corner} with" for corner in runs) + " |",
             "|---|---|" + "---|---|" * len(runs)]
    for name, label, unit in SHOWN:
        cells = " | ".join(f"{plain[corner][name]:.4g} | {runs[corner][name]:.4g}" for corner in runs)
        lines.append(f"| {label} | {unit} | {cells} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the folder that make model's signoff sim wrote")
    parser.add_argument("--speed", type=int, choices=(0, 1), required=True)
    parser.add_argument("--against", type=Path, help="a run without the fault, for a comparison table")
    parser.add_argument("--fault", default="the fault", help="the fault's name in the comparison")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder, args.speed)
        if args.against:
            text = comparison(runs, read_runs(args.against, args.speed), args.speed, args.fault)
            (args.folder.parent / "comparison.md").write_text(text)
            print(text)
            print(f"model_report: wrote {args.folder.parent}/comparison.md")
            return 0
        (args.folder / "model.md").write_text(table(runs, args.speed))
        (args.folder / "model.json").write_text(json.dumps({"speed": args.speed, "source": "model", "corners": runs},
                                                           indent=1) + "\n")
        plot(runs, args.speed, args.folder / "magnitude.png")
    except (OSError, KeyError, record.RecordError) as error:
        print(f"model_report: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print((args.folder / "model.md").read_text())
    print(f"model_report: wrote {args.folder}/model.md, model.json and magnitude.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
