#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet.py   doc/datasheet.rst from the sign-off record and the model
# ----------------------------------------------------------------------
"""Writes the datasheet from the committed sign-off record (transistor,
extracted and logic figures of one full sign-off run, with the model's
figures that its model bench printed), the locked limits for each row's
words, and signoff/pending for what is still open. Every figure names its
source and the run that made it. The plots are drawn by
scripts/datasheet_plots.py from the same record."""

import argparse
import json
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import biquad, deck  # noqa: E402
from bakquad.record import DRAWN, RecordError, bench_runs  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {"bakquad": ROOT / "signoff" / "bakquad.limits.toml", "integrator": ROOT / "signoff" / "integrator.limits.toml"}
OWN = {"bakquad": ROOT / "signoff" / "bakquad.toml", "integrator": ROOT / "signoff" / "integrator.toml"}
PENDING = ROOT / "signoff" / "pending"
SPEED_WORDS = {0: "speed 0 (1.28 MHz)", 1: "speed 1 (5.12 MHz)"}
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")

# Where each bench's figures come from
SOURCES = {
    "model": "transistors, whole filter with mismatch",
    "notch": "transistors, whole filter",
    "stability": "transistors, each OTA loop",
    "startup": "transistors, bias cell",
    "supply": "transistors, whole filter",
    "ota_ac": "transistors, OTA",
    "balance": "transistors, integrator open loop",
    "injection": "transistors, integrator open loop",
    "noise": "estimate from .noise and the charge equations",
    "logic": "RTL in Icarus",
    "flow": "routed clock controller (ORFS), OpenSTA",
}
MODEL_FIGURES = ("offset_error_mv", "notch_error_pct", "thd_db", "model_offset_mv")

# The whole-filter runs co-simulate the clock controller at gate level
CONTROLLER = ("the clock controller as a gate-level co-simulation, so the kicks of its kit cells on full and "
              "fullb at each master clock edge are left out")
OFFSET_SOURCES = {
    "model.transistor_offset_mv": f"with {CONTROLLER}",
    "model.offset_error_mv": f"against the whole filter with {CONTROLLER}",
}

# The start-up deck ramps the supply in 1 us to 1 ms, and the locked words would cover any ramp
ABOUT = {"bias_startup": "Bias start-up time after supply ramps of 1 us to 1 ms"}


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# reStructuredText helpers
# ----------------------------------------------------------------------
def heading(number, title, mark="-"):
    text = f"{number}. {title}" if number else title
    return f"{text}\n{mark * len(text)}\n"


def table(header, rows):
    """A list table, which takes long cells without aligning columns."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + _cell(row[0]))
        lines += ["     - " + _cell(cell) for cell in row[1:]]
    return "\n".join(lines) + "\n"


def _cell(value):
    text = str(value).replace("\n", " ").replace("|", "\\|").strip()
    return text if text else "\\-"


def number(value, digits=4):
    return f"{value:.{digits}g}"


def mean_sigma(values):
    return statistics.fmean(values), (statistics.stdev(values) if len(values) > 1 else 0.0)


# ----------------------------------------------------------------------
# The record and the configuration
# ----------------------------------------------------------------------
def spec_rows(name):
    rows = {}
    for path in (LIMITS[name], OWN[name]):
        for entry in tomllib.loads(path.read_text()).get("spec", []):
            rows[entry["name"]] = entry
    return rows


def corners(name):
    return tomllib.loads(LIMITS[name].read_text()).get("corner", [])


def pending_rows():
    rows = []
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def groups(entries):
    """Runs grouped by corner and speed, in the record's order."""
    out = {}
    for entry in entries:
        out.setdefault((entry["corner"], entry.get("speed")), []).append(entry)
    return out


def integrator_words(entries):
    """How the drawn blocks were simulated in these runs, for example
    'integrator, damped integrator and bias extracted'."""
    parts = []
    for cell, name in DRAWN.items():
        kinds = sorted({entry.get(cell) for entry in entries if entry.get(cell)})
        if kinds:
            parts.append((name, " and ".join(kinds)))
    if not parts:
        return "integrator unknown"
    if len({kind for _, kind in parts}) == 1:
        names = [name for name, _ in parts]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        return f"{listed} {parts[0][1]}"
    return ", ".join(f"{name} {kind}" for name, kind in parts)


def row_source(entry, configuration):
    bench, _, figure = entry["figure"].partition(".")
    found = configuration["runs"].get(bench, [])
    if figure in MODEL_FIGURES:
        words = f"model, block benches with the {integrator_words(found)}" if found else "model"
    else:
        words = SOURCES.get(bench, bench)
        if any(run.get("integrator") for run in found):
            words += f", {integrator_words(found)}"
    if entry["figure"] in OFFSET_SOURCES:
        words += f", {OFFSET_SOURCES[entry['figure']]}"
    return words


def limit_words(entry):
    parts = []
    if "min" in entry:
        parts.append(f"at least {entry['min']:g}")
    if "max" in entry:
        parts.append(f"at most {entry['max']:g}")
    return ", ".join(parts) + (f" {entry['unit']}" if entry.get("unit") else "")


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------
def front(record):
    bakquad = record["configurations"]["bakquad"]
    commit = (bakquad.get("commit") or "unknown")[:10]
    title = "bakquad datasheet"
    return "\n".join([
        "=" * len(title), title, "=" * len(title), "",
        "Generated by scripts/datasheet.py (make datasheet) from the sign-off record in",
        "doc/datasheet/signoff_record.json, which scripts/signoff_record.py wrote from the",
        f"full sign-off run of {bakquad['date'][:10]} at commit {commit}, and from the product",
        "model (bakquad/model.py); scripts/datasheet_plots.py draws its plots from the same",
        "record. Do not edit it: regenerate it. Each figure names its source: the model,",
        "the schematic, or the drawn blocks extracted.", ""])


def function_section():
    notch_fast = deck.filter_clock(1) / 75.3 / 1e3
    notch_slow = deck.filter_clock(0) / 75.3 / 1e3
    return "\n".join([
        heading(1, "Function"),
        "bakquad is a switched-capacitor low-pass-notch biquad on IHP SG13G2 at 1.2 V",
        "(1.14 to 1.26 V, -20 to 85 C) for the baseband of a narrowband receiver. Its",
        "undamped integrator is an offset-compensated continuous-feedback integrator, so",
        "neither OTA's offset nor its 1/f noise reaches the output: what offset remains",
        "comes from switch charge on that integrator's summing node. The notch lies at",
        f"fclk/75.3: {notch_fast:.1f} kHz at speed 1 (fclk 5.12 MHz, full OTA bias) and",
        f"{notch_slow:.1f} kHz at speed 0 (fclk 1.28 MHz, quarter bias). The DC gain is",
        f"{biquad.dc_gain():g} (C1a over C1b). The output is valid at the falling edge of",
        "phi2, which the cell gives out for the next stage's sampler.", ""])


def pins_section():
    rows = [
        ("vdd, vss", "supply", "1.14 to 1.26 V"),
        ("vin", "input", "signal about agnd, 300 mVpp full scale"),
        ("vout", "output", "valid at the falling edge of phi2, 1 pF load"),
        ("phi2", "output", "phase 2 for the next stage's sampler, 200 fF load at most"),
        ("agnd", "input", "analog ground, 0.35 V from a 100 ohm source"),
        ("clk", "input", "master clock, 5.12 MHz"),
        ("speed", "input", "1: fclk 5.12 MHz and full bias; 0: 1.28 MHz and quarter bias"),
        ("rst_n", "input", "active-low reset of the clock controller"),
    ]
    return "\n".join([heading(2, "Pins"), "The top cell has the pins in the following table.", "",
                      table(("Pin", "Direction", "Use"), rows)])


def conditions_section():
    rows = [(c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} C",
             ", ".join(f"{key} {c[key]}" for key in ("res", "cap") if key in c) or "typical")
            for c in corners("bakquad")]
    return "\n".join([
        heading(3, "Conditions"),
        "Every figure below was taken at the corners in the following table, at both speeds;",
        "the whole-filter offset at six mismatch samples a corner and speed (seeds 1 to 6).", "",
        table(("Corner", "Process", "Supply", "Temperature", "Passives"), rows)])


def results_section(record):
    lines = [heading(4, "Results against the specification")]
    for name, label in (("bakquad", "whole filter and its blocks"), ("integrator", "drawn integrator alone")):
        configuration = record["configurations"][name]
        spec = spec_rows(name)
        rows = []
        for row in configuration["rows"]:
            entry = spec.get(row["name"])
            if entry is None:
                # a check of signoff's own with no limit, such as the corners run
                rows.append((row["name"], "", row.get("text", ""), "", "sign-off",
                             {"pass": "met", "fail": "unmet"}.get(row["status"], row["status"])))
                continue
            worst = (f"{number(row['worst'])} {row.get('unit', '')}".strip() if "worst" in row else "no value")
            about = ABOUT.get(row["name"], entry.get("about", row["name"]))
            if row["status"] == "stretch":
                low, high = (row.get("limit") or {}).get("min"), (row.get("limit") or {}).get("max")
                met = "worst" in row and (low is None or row["worst"] >= low) and (high is None or row["worst"] <= high)
                about += " (stretch)"
                status = "met" if met else "unmet (stretch, gates nothing)"
            else:
                status = {"pass": "met", "fail": "unmet"}.get(row["status"], row["status"])
            if row.get("pending"):
                status += ", pending"
            rows.append((about, limit_words(entry), worst, row.get("where", ""), row_source(entry, configuration),
                         status))
        shown = {row["name"] for row in configuration["rows"]}
        for key, entry in spec.items():
            if entry.get("stretch") and key not in shown:
                rows.append((entry.get("about", key) + " (stretch)", limit_words(entry), "not measured", "",
                             row_source(entry, configuration), "not measured (stretch, gates nothing)"))
        lines += [f"The following table holds the rows of the {label} ({name}) in the sign-off run of "
                  f"{configuration['date'][:10]}, each with its worst figure over the corners, speeds and "
                  f"samples; that run ended {configuration['verdict']}.", "",
                  table(("Row", "Limit", "Worst", "Where", "Source", "Status"), rows)]
    return "\n".join(lines)


def magnitude_section(record):
    configuration = record["configurations"]["bakquad"]
    return "\n".join([
        heading(5, "Magnitude response"),
        "The curves are the model's response at tt to a continuous tone read at the falling",
        "edge of phi2, with the block-bench parameters of the sign-off run; the points are",
        f"the whole filter on transistors ({integrator_words(configuration['runs'].get('notch', []))}) at tt: the tone of the notch",
        "bench and the notch found from it.", "",
        ".. image:: datasheet/magnitude.png", f"   :alt: magnitude response at tt, run of {configuration['date'][:10]}", ""])


def offset_section(record):
    configuration = record["configurations"]["bakquad"]
    rows = []
    for (corner, speed), entries in groups(bench_runs(configuration, "model")).items():
        values = [entry["figures"]["transistor_offset_mv"] for entry in entries]
        errors = [entry["figures"]["offset_error_mv"] for entry in entries]
        mean, sigma = mean_sigma(values)
        # a record from before the model bench printed them has neither
        steps = [entry["figures"].get("read_step_mv") for entry in entries]
        rings = [entry["figures"].get("ring_mv") for entry in entries]
        rows.append((corner, SPEED_WORDS[speed], len(values), f"{mean:.2f}", f"{sigma:.2f}",
                     f"{abs(mean) + 3 * sigma:.2f}", f"{entries[0]['figures']['model_offset_mv']:.2f}",
                     f"{statistics.fmean(errors):+.2f}", f"{entries[0]['figures']['model_sigma_mv']:.2f}",
                     f"{max(steps, key=abs) * 1e3:+.1f}" if None not in steps else "not printed",
                     f"{max(rings):.2f}" if None not in rings else "not printed"))
    return "\n".join([
        heading(6, "Output offset"),
        "The following table gives the untrimmed output offset of the whole filter on transistors",
        f"({integrator_words(bench_runs(configuration, 'model'))}) over the mismatch samples, and the model's",
        "mean offset from block benches at the same corner with the kit's mismatch off, in mV. In the",
        "whole-filter runs of this section's two tables, the clock controller runs as a gate-level",
        "co-simulation, so the kicks of its kit cells on full and fullb at each master clock edge are",
        "left out. The model gives the systematic mean, the same for every sample; its agreement is the",
        "mean of model less transistors over the samples. The last column estimates the spread from the",
        "kit's mismatch coefficients (OTA1's input pair through the balance gain, and the threshold and",
        "length spread of the switches on the summing node); it leaves out the clock generator's",
        "mismatch. The read step is vout at phi2's fall less vout 1 ns before p2e falls, the largest",
        "over the samples in uV, and the ring is the largest departure of a phase-2 sample in the",
        "offset window from the fitted offset.", "",
        table(("Corner", "Speed", "Samples", "Mean", "Sigma", "abs(mean) + 3 sigma", "Model", "Model less transistors",
               "Sigma, estimate", "Read step (uV)", "Ring"), rows),
        ".. image:: datasheet/offset_histogram.png", "   :alt: output offset over the mismatch samples", "",
        *source_table(record)])


def source_table(record):
    """The offset against the impedances of the vin and agnd sources, where the record has those runs."""
    runs = record.get("offset_sources")
    if not runs:
        return []
    columns = ((1000.0, 100.0), (0.0, 100.0), (1000.0, 10.0))
    found = {(run["corner"], run["speed"], run["source_ohm"], run["agnd_ohm"]): run["transistor_offset_mv"]
             for run in runs}
    keys = sorted({(run["corner"], run["speed"]) for run in runs},
                  key=lambda key: (CORNER_ORDER.index(key[0]) if key[0] in CORNER_ORDER else 9, -key[1]))
    rows = [(corner, SPEED_WORDS[speed],
             *(f"{found[(corner, speed, *column)]:+.2f}" if (corner, speed, *column) in found else "not run"
               for column in columns)) for corner, speed in keys]
    folders = sorted({str(Path(run["folder"]).parent.parent.parent) for run in runs})
    return [
        "The offset depends on the sources that drive vin and agnd, because the switches' edges kick",
        "both. The following table gives it with the kit's mismatch off for the specified sources",
        "(vin through 1 kohm, agnd through 100 ohm), for vin driven with no source impedance, and for",
        f"agnd through 10 ohm, in mV ({integrator_words(runs)}; runs of the model bench by",
        f"signoff sim with the parameters source_ohm and agnd_ohm, in {', '.join(folders)}).", "",
        table(("Corner", "Speed", "1 kohm, 100 ohm", "0 ohm, 100 ohm", "1 kohm, 10 ohm"), rows)]


def notch_section(record):
    configuration = record["configurations"]["bakquad"]
    model_error = {key: entries[0]["figures"]["notch_error_pct"]
                   for key, entries in groups(bench_runs(configuration, "model")).items()}
    rows = []
    for (corner, speed), entries in groups(bench_runs(configuration, "notch")).items():
        figures = entries[0]["figures"]
        model = model_error.get((corner, speed))
        rows.append((corner, SPEED_WORDS[speed], f"{figures['depth_db']:.1f}", f"{figures['notch_hz'] / 1e3:.3f}",
                     f"{figures['freq_error_pct']:+.2f}", f"{model:+.2f}" if model is not None else "no model run"))
    return "\n".join([
        heading(7, "Notch"),
        "The following table gives the notch of the whole filter on transistors "
        f"({integrator_words(bench_runs(configuration, 'notch'))}), as depth below the DC gain and as",
        "frequency with its error against fclk/75.3, beside the model's frequency error at the same",
        "corner. The specification judges the frequency on transistors at tt and by the model at",
        "every corner.", "",
        table(("Corner", "Speed", "Depth (dB), transistors", "Notch (kHz), transistors",
               "Error (%), transistors", "Error (%), model"), rows),
        ".. image:: datasheet/notch_depth.png", "   :alt: notch depth against corner", ""])


def model_section(record):
    configuration = record["configurations"]["bakquad"]
    rows = []
    for (corner, speed), entries in groups(bench_runs(configuration, "model")).items():
        f = entries[0]["figures"]
        rows.append((corner, SPEED_WORDS[speed], f"{f['block_ota_gain_db']:.1f}", f"{f['block_crossover_mhz']:.2f}",
                     f"{f['block_switch_ohm']:.0f}", f"{f['block_charge_fc']:.3f}", f"{f['block_read_step_mv']:.2f}",
                     f"{f['block_balance_mv_per_mv']:.3f}", f"{f['thd_db']:.1f}", f"{f['block_cpu_s']:.1f}"))
    return "\n".join([
        heading(8, "Product model"),
        "The model (bakquad/model.py) follows the charge on each summing node phase by phase, with",
        "finite OTA gain that falls with the output level, incomplete settling, charge into the",
        "undamped summing node, and the damped output's step between C1b's sampling and the falling",
        "edge of phi2. Its parameters come from block benches that the model bench runs at each",
        "corner with the kit's mismatch off: the OTA (gain at three output levels, loop crossover),",
        "the C1 input switch, and the undamped integrator open loop with the damped integrator as its",
        "load. The following table gives them from the sign-off run, with the model's THD for",
        "300 mVpp at fclk/106 (a stretch row).", "",
        table(("Corner", "Speed", "OTA gain (dB)", "Crossover (MHz)", "Switch (ohm)", "Charge (fC)",
               "Read step (mV)", "Offset per OTA1 offset (mV/mV)", "THD (dB), model", "Block CPU (s)"), rows)])


def integrator_section(record):
    configuration = record["configurations"]["integrator"]
    return "\n".join([
        heading(9, "Drawn integrator"),
        "The undamped integrator is drawn and extracted; the whole-filter figures above use its",
        "extraction. Its own sign-off run (integrator configuration, run of "
        f"{configuration['date'][:10]}) ended {configuration['verdict']}. The damped integrator and the",
        "bias are drawn as well and each signed off in a configuration of its own",
        "(doc/damped_layout.rst). The drawing of the integrator:", "",
        ".. image:: integrator_layout.png", "   :alt: drawn integrator", ""])


def open_section(record):
    rows = pending_rows()
    return "\n".join([
        heading(10, "Open items"),
        "The following table lists what was still open in signoff/pending when this datasheet was",
        "generated, with the best figure and its reason.", "",
        table(("Item", "Best figure and reason"), rows)])


def build(record):
    for name in ("bakquad", "integrator"):
        if name not in record.get("configurations", {}):
            raise DatasheetError(f"the record has no {name} configuration")
    return "\n".join([front(record), function_section(), pins_section(), conditions_section(),
                      results_section(record), magnitude_section(record), offset_section(record),
                      notch_section(record), model_section(record), integrator_section(record),
                      open_section(record)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args(argv)
    try:
        text = build(json.loads(args.record.read_text()))
    except (OSError, KeyError, ValueError, DatasheetError, RecordError) as error:
        print(f"datasheet: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
