# ----------------------------------------------------------------------
# record.py   sign-off run folders read into the datasheet record
# ----------------------------------------------------------------------
import csv
import hashlib
import json
import math
import re
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from bakquad import blocks

# ----------------------------------------------------------------------
# What each bench prints
# ----------------------------------------------------------------------
# "one" figures must be printed exactly once in a run, "each" figures once
# or more (one a feedback phase or output level), kept in printed order.
BENCHES = {
    "model":     ("command.log", {"transistor_offset_mv": "one", "model_offset_mv": "one", "offset_error_mv": "one",
                                  "notch_error_pct": "one", "thd_db": "one", "model_sigma_mv": "one",
                                  "read_step_mv": "one", "ring_mv": "one",
                                  **{name: "one" for name in blocks.PRINTED}}),
    "notch":     ("command.log", {"depth_db": "one", "tone_low_db": "one", "tone_high_db": "one",
                                  "freq_error_pct": "one", "notch_hz": "one"}),
    "noise":     ("command.log", {"output_uvrms": "one"}),
    "stability": ("command.log", {"pm_deg": "each", "pm_worst_deg": "one"}),
    "startup":   ("run.log",     {"t_start_us": "one"}),
    "supply":    ("command.log", {"idd_ma": "one"}),
    "ota_ac":    ("run.log",     {"gain_db": "each"}),
    "balance":   ("command.log", {"offset_gain": "one", "q_fc": "one"}),
    "logic":     ("command.log", {"failures": "one", "unknown_outputs": "one"}),
}

# benches that a configuration's record cannot do without
REQUIRED = {
    "bakquad":    ("model", "notch"),
    "integrator": ("stability",),
}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
MESSAGE_LINE = re.compile(r"^(?:[\w.-]+: |# )")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_speed_(?P<speed>\d+))?(?:_sample_(?P<sample>\d+))?$")
LIMIT = re.compile(r"\((?:at least (?P<min>[-+0-9.eE]+))?(?:, )?(?:at most (?P<max>[-+0-9.eE]+))?\)")
CORNER = re.compile(r"^(?P<corner>\w+?)(?: speed=(?P<speed>\d+))?(?:,|$)")


class RecordError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not a finite number")
    return value


# ----------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------
def read_command_log(path):
    """Figures and messages of a command bench's log, every line accounted for."""
    figures = {}
    messages = []
    for count, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match[1], []).append(number(match[2].strip(), f"{path}:{count}"))
        elif MESSAGE_LINE.match(line):
            messages.append(line)
        else:
            raise RecordError(f"{path}:{count}: cannot read the line '{line}'")
    return figures, messages


def read_deck_log(path, names):
    """The named figures of an ngspice log, which holds much else besides."""
    figures = {}
    pattern = re.compile(r"^\s*(" + "|".join(map(re.escape, names)) + r")\s*=(.*)$")
    for count, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = pattern.match(line)
        if match:
            figures.setdefault(match[1], []).append(number(match[2].strip(), f"{path}:{count}"))
    return figures, []


# drawn cells whose netlist each run records, with their names in the docs
DRAWN = {"integrator": "integrator", "damped": "damped integrator", "bias": "bias"}


def cell_netlist(folder, cell):
    """extracted or schematic, as the run's cells.spice lists the cell, else None."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    found = None
    for line in path.read_text().splitlines():
        if line.startswith(f"* {cell}, extracted"):
            return "extracted"
        if line.strip() == f"* {cell}":
            found = "schematic"
    return found


def read_bench_run(folder, bench):
    log_name, wanted = BENCHES[bench]
    log = Path(folder) / log_name
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    if log_name == "command.log":
        figures, messages = read_command_log(log)
    else:
        figures, messages = read_deck_log(log, wanted)

    match = RUN_FOLDER.match(Path(folder).name)
    if not match:
        raise RecordError(f"{folder}: the folder name is not CORNER[_speed_S][_sample_N]")
    entry = {"corner": match["corner"]}
    if match["speed"] is not None:
        entry["speed"] = int(match["speed"])
    if match["sample"] is not None:
        entry["sample"] = int(match["sample"])
    for cell in DRAWN:
        entry[cell] = cell_netlist(folder, cell)

    picked = {}
    for name, kind in wanted.items():
        values = figures.get(name)
        if not values:
            raise RecordError(f"{log}: no line '{name} = number'")
        if kind == "one":
            if len(values) > 1:
                raise RecordError(f"{log}: '{name}' is printed {len(values)} times")
            picked[name] = values[0]
        else:
            picked[name] = values
    entry["figures"] = picked
    if messages:
        entry["messages"] = messages
    return entry


# ----------------------------------------------------------------------
# Spec rows
# ----------------------------------------------------------------------
def read_values(path):
    if not Path(path).is_file():
        raise RecordError(f"{path}: missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise RecordError(f"{path}: columns are {reader.fieldnames}, not {expected}")
        for count, line in enumerate(reader, 2):
            rows.setdefault(line["row"], []).append({
                "where": line["where"],
                "value": number(line["value"], f"{path}:{count}"),
                "unit": line["unit"],
                "netlist": line["netlist"],
            })
    return rows


def parse_limit(text):
    """min and max from a report item's text, as in '(at least -3, at most 3)'."""
    for match in LIMIT.finditer(text or ""):
        if match["min"] is None and match["max"] is None:
            continue
        return {
            "min": None if match["min"] is None else number(match["min"], text),
            "max": None if match["max"] is None else number(match["max"], text),
        }
    return None


def worst(values, limit):
    """The value nearest to failing: least against a min, greatest against a
    max, and the one with the smallest margin against both."""
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        return min(values, key=lambda value: (min(value - low, high - value), value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    raise RecordError("a row with values has no limit")


def summarize_row(item, values, figures):
    name = item["name"]
    row = {"name": name, "status": item["status"], "text": item.get("text", "")}
    if item.get("pending"):
        row["pending"] = item["pending"]
    if not values:
        return row

    limit = parse_limit(row["text"])
    if limit is None:
        raise RecordError(f"row {name}: no limit in the report's text '{row['text']}'")
    numbers = [value["value"] for value in values]
    chosen = worst(numbers, limit)
    reported = figures.get(f"spec.{name}")
    if reported is not None and not math.isclose(chosen, reported, rel_tol=1e-9, abs_tol=1e-12):
        raise RecordError(f"row {name}: worst of values.csv is {chosen}, the report says {reported}")

    units = sorted({value["unit"] for value in values})
    netlists = sorted({value["netlist"] for value in values})
    row.update({
        "limit": limit,
        "worst": chosen,
        "least": min(numbers),
        "greatest": max(numbers),
        "unit": " and ".join(units),
        "where": next(value["where"] for value in values if value["value"] == chosen),
        "values": len(numbers),
        "netlist": " and ".join(netlists),
    })
    return row


# ----------------------------------------------------------------------
# Run provenance
# ----------------------------------------------------------------------
def run_date(report, path):
    if report.get("date"):
        return str(report["date"]), "report.json"
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%dT%H:%M:%SZ"), "modification time of report.json"


def git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True)
    return result.stdout if result.returncode == 0 else None


def run_commit(folder, inputs):
    """HEAD of the checkout holding the run folder, and whether the run's
    input hashes agree with the files at that commit."""
    head = git(folder, "rev-parse", "HEAD")
    top = git(folder, "rev-parse", "--show-toplevel")
    if head is None or top is None:
        return {"commit": None, "commit_source": f"no git checkout holds {folder}"}
    head = head.decode().strip()
    top = top.decode().strip()

    compared, differ = 0, []
    for path, digest in sorted(inputs.items()):
        blob = git(top, "show", f"HEAD:{path}")
        if blob is None:
            continue
        compared += 1
        if hashlib.sha256(blob).hexdigest() != digest:
            differ.append(path)
    return {
        "commit": head,
        "commit_source": "git rev-parse HEAD in the project's root when the record was written",
        "inputs_at_commit": {"compared": compared, "differ": differ},
    }


# ----------------------------------------------------------------------
# A configuration's run folder
# ----------------------------------------------------------------------
def corner_order(values):
    order = []
    for rows in values.values():
        for value in rows:
            match = CORNER.match(value["where"])
            if match and match["corner"] not in order:
                order.append(match["corner"])
    return order


def read_configuration(folder, required=()):
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise RecordError(f"{report_path}: missing")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{report_path}: not JSON ({error})") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise RecordError(f"{report_path}: no '{key}'")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RecordError(f"{report_path}: no checks.spec.items")

    values = read_values(folder / "spec" / "values.csv")
    figures = report.get("figures", {})
    names = {item["name"] for item in spec["items"]}
    # stretch rows are printed in the notes, not as items
    stretch = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (.*)$", note)
        if match:
            stretch[match[1]] = {"name": match[1], "status": "stretch", "text": match[2]}
    stray = sorted(set(values) - names - set(stretch))
    if stray:
        raise RecordError(f"{folder}/spec/values.csv: rows {', '.join(stray)} are not in report.json")
    rows = [summarize_row(item, values.get(item["name"], []), figures) for item in spec["items"]]
    rows += [summarize_row(item, values.get(name, []), figures) for name, item in stretch.items() if name in values]

    order = corner_order(values)
    runs = {}
    for bench in BENCHES:
        bench_folder = folder / "spec" / bench
        if not bench_folder.is_dir():
            if bench in required:
                raise RecordError(f"{bench_folder}: missing")
            continue
        entries = [read_bench_run(run, bench) for run in sorted(bench_folder.iterdir()) if run.is_dir()]
        if not entries:
            raise RecordError(f"{bench_folder}: no run folders")
        entries.sort(key=lambda entry: (
            order.index(entry["corner"]) if entry["corner"] in order else len(order),
            entry["corner"], entry.get("speed", -1), entry.get("sample", 0)))
        runs[bench] = entries

    date, date_source = run_date(report, report_path)
    record = {
        "folder": str(folder),
        "name": report["name"],
        "signoff_version": report.get("version"),
        "verdict": report["verdict"],
        "release": report.get("release"),
        "not_run": report.get("not_run", []),
        "date": date,
        "date_source": date_source,
    }
    record.update(run_commit(folder, report.get("inputs", {})))
    record["rows"] = rows
    record["notes"] = spec.get("notes", [])
    record["runs"] = runs
    return record


SOURCE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_agnd_ohm_(?P<agnd>[0-9.]+))?"
                           r"(?:_source_ohm_(?P<source>[0-9.]+))?_speed_(?P<speed>[0-9.]+)$")


def source_runs(folders):
    """Whole-filter offsets with the kit's mismatch off from model bench
    runs of signoff sim, each at its source impedances (parameters
    source_ohm and agnd_ohm, 1 kohm and 100 ohm where not given)."""
    runs = []
    for folder in folders:
        bench_folder = Path(folder) / "spec" / "model"
        if not bench_folder.is_dir():
            raise RecordError(f"{bench_folder}: missing")
        found = sorted(run for run in bench_folder.iterdir() if run.is_dir())
        if not found:
            raise RecordError(f"{bench_folder}: no run folders")
        for run in found:
            match = SOURCE_FOLDER.match(run.name)
            if not match:
                raise RecordError(f"{run}: the folder name is not CORNER[_agnd_ohm_R][_source_ohm_R]_speed_S")
            figures, _ = read_command_log(run / "command.log")
            if len(figures.get("transistor_offset_mv", [])) != 1:
                raise RecordError(f"{run}/command.log: no single line 'transistor_offset_mv = number'")
            runs.append({"folder": str(run), "corner": match["corner"], "speed": int(float(match["speed"])),
                         "source_ohm": float(match["source"] or 1000), "agnd_ohm": float(match["agnd"] or 100),
                         **{cell: cell_netlist(run, cell) for cell in DRAWN},
                         "transistor_offset_mv": figures["transistor_offset_mv"][0]})
    return runs


def bench_runs(configuration, bench):
    """The runs of a bench in a configuration of the record, which must hold some."""
    entries = configuration["runs"].get(bench)
    if not entries:
        raise RecordError(f"the record has no {bench} runs")
    return entries


def project_roots(folders):
    """The checkouts that hold the run folders, and this one."""
    roots = {str(Path(__file__).resolve().parents[1])}
    for folder in folders:
        top = git(folder, "rev-parse", "--show-toplevel")
        if top:
            roots.add(top.decode().strip())
    return sorted(roots, key=len, reverse=True)


def relative(value, roots):
    """value with every path under one of roots written from that root."""
    if isinstance(value, dict):
        return {key: relative(item, roots) for key, item in value.items()}
    if isinstance(value, list):
        return [relative(item, roots) for item in value]
    if isinstance(value, str):
        for root in roots:
            value = value.replace(root + "/", "")
        return value
    return value


def build_record(folders, script="scripts/signoff_record.py", offset_sources=()):
    """folders maps a configuration's name to its run folder; offset_sources
    are signoff sim folders of the model bench at other source impedances.
    Paths are written from the project's root, so the record holds no
    folder of the machine that made it."""
    configurations = {name: read_configuration(folder, REQUIRED.get(name, ()))
                      for name, folder in folders.items()}
    record = {
        "generated_by": f"{script} from {' and '.join(str(folder) for folder in folders.values())};"
                        " regenerate it with make record rather than editing it",
        "sources": {name: str(folder) for name, folder in folders.items()},
        "configurations": configurations,
    }
    if offset_sources:
        record["offset_sources"] = source_runs(offset_sources)
    return relative(record, project_roots([*folders.values(), *offset_sources]))


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
def dumps(value, indent=0, width=160):
    """JSON with every short list or object kept on one line."""
    flat = json.dumps(value)
    if len(flat) + indent <= width or not isinstance(value, (dict, list)) or not value:
        return flat
    inner = " " * (indent + 2)
    if isinstance(value, dict):
        parts = [f"{inner}{json.dumps(key)}: {dumps(item, indent + 2, width)}" for key, item in value.items()]
        return "{\n" + ",\n".join(parts) + "\n" + " " * indent + "}"
    parts = [inner + dumps(item, indent + 2, width) for item in value]
    return "[\n" + ",\n".join(parts) + "\n" + " " * indent + "]"


def write_record(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dumps(record) + "\n")
