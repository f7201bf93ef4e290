# ----------------------------------------------------------------------
# test_signoff_record.py   known answers for the sign-off record
# ----------------------------------------------------------------------
import itertools
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bakquad import record

ROOT = Path(__file__).resolve().parent.parent

REPORT = {
    "version": "1.6c",
    "name": "bakquad",
    "top": None,
    "verdict": "OPEN",
    "release": False,
    "not_run": [],
    "figures": {"spec.output_offset": -3.5, "spec.notch_depth": 41.25},
    "checks": {
        "lock": {"status": "pass", "items": []},
        "spec": {
            "status": "open",
            "items": [
                {"name": "output_offset", "status": "fail",
                 "text": "-3.5 mV (at least -3, at most 3) at fast_hot speed=0, 3sigma of 6 samples; 4 values from -3.5 to 2.75, 1 outside",
                 "pending": "offset of the drawn integrator"},
                {"name": "notch_depth", "status": "pass",
                 "text": "41.25 dB (at least 35) at tt speed=1; 2 values from 41.25 to 62.5"},
                {"name": "model_thd", "status": "fail", "text": "there is no model yet", "pending": "model not built"},
            ],
            "notes": ["notch_depth: a note"],
        },
    },
    "inputs": {},
}

VALUES = [
    ("output_offset", "tt speed=0, 3sigma of 6 samples", "-1.25", "mV", "schematic"),
    ("output_offset", "tt speed=0, 3sigma of 6 samples", "2.75", "mV", "schematic"),
    ("output_offset", "fast_hot speed=0, 3sigma of 6 samples", "-3.5", "mV", "schematic"),
    ("output_offset", "fast_hot speed=0, 3sigma of 6 samples", "0.5", "mV", "schematic"),
    ("notch_depth", "tt speed=0", "62.5", "dB", "schematic"),
    ("notch_depth", "tt speed=1", "41.25", "dB", "schematic"),
]

BLOCK_FIGURES = {"block_ota_gain_low_db": 71.7, "block_ota_gain_db": 75.4, "block_ota_gain_high_db": 75.2,
                 "block_crossover_mhz": 5.47, "block_phase_margin_deg": 59.1, "block_switch_ohm": 2900.3,
                 "block_charge_fc": -0.362, "block_balance_mv_per_mv": 0.107, "block_read_step_mv": -1.02,
                 "block_phase2_ns": 388.9, "block_cpu_s": 24.5, "block_points": 9800.0, "block_lag1": 0.024,
                 "block_lag2": 0.023, "block_c1a_stray_ff": 1.41, "block_c1b_stray_ff": 0.89, "block_c2_stray_ff": 25.1}
MODEL_LOG = ("deck: no operating point in offset; seeded from a power-up of 830 nodes\n"
             "transistor_offset_mv = -2.8813\n"
             "window_change_mv = 0.0279822\n"
             "ring_mv = 0.871\n"
             "model: model_offset_mv, offset_error_mv, notch_error_pct and thd_db are from the model\n"
             "model_offset_mv = -2.5\n"
             "notch_error_pct = -0.66\n"
             "thd_db = -80.8\n"
             "model_sigma_mv = 0.58\n"
             + "".join(f"{name} = {value}\n" for name, value in BLOCK_FIGURES.items())
             + "read_step_mv = 0.0002\n"
             "offset_error_mv = 0.3813\n"
             "cpu_s = 115.332\n")
NOTCH_LOG = ("depth_db = 41.25\n"
             "tone_low_db = 38.2511\n"
             "tone_high_db = 36.904\n"
             "freq_error_pct = -0.28247\n"
             "notch_hz = 16950.7\n"
             "\n")
CELLS = "* The cells of bench notch\n* integrator, extracted by the project\n* integrator\n.subckt integrator a b\n.ends\n"


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [",".join(f'"{field}"' if "," in field else field for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "bakquad"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(REPORT))
    write_values(folder / "spec" / "values.csv", VALUES)
    model = folder / "spec" / "model" / "fast_hot_speed_0_sample_2"
    model.mkdir(parents=True)
    (model / "command.log").write_text(MODEL_LOG)
    notch = folder / "spec" / "notch" / "tt_speed_1"
    notch.mkdir(parents=True)
    (notch / "command.log").write_text(NOTCH_LOG)
    (notch / "cells.spice").write_text(CELLS)
    return folder


def read(folder):
    return record.read_configuration(folder, ("model", "notch"))


def test_known_answers(run):
    result = read(run)
    assert result["verdict"] == "OPEN"
    assert result["date_source"] == "modification time of report.json"
    assert result["commit"] is None

    rows = {row["name"]: row for row in result["rows"]}
    offset = rows["output_offset"]
    assert offset["status"] == "fail"
    assert offset["limit"] == {"min": -3.0, "max": 3.0}
    assert offset["worst"] == -3.5
    assert offset["least"] == -3.5
    assert offset["greatest"] == 2.75
    assert offset["where"] == "fast_hot speed=0, 3sigma of 6 samples"
    assert offset["unit"] == "mV"
    assert offset["netlist"] == "schematic"
    assert offset["values"] == 4
    assert offset["pending"] == "offset of the drawn integrator"
    assert rows["notch_depth"]["worst"] == 41.25
    assert rows["notch_depth"]["where"] == "tt speed=1"
    assert "worst" not in rows["model_thd"]

    [model] = result["runs"]["model"]
    assert model["corner"] == "fast_hot" and model["speed"] == 0 and model["sample"] == 2
    assert model["figures"] == {"transistor_offset_mv": -2.8813, "model_offset_mv": -2.5, "offset_error_mv": 0.3813,
                                "notch_error_pct": -0.66, "thd_db": -80.8, "model_sigma_mv": 0.58, "read_step_mv": 0.0002, "ring_mv": 0.871,
                                **BLOCK_FIGURES}
    assert model["integrator"] is None
    assert model["messages"][0].startswith("deck: no operating point")
    [notch] = result["runs"]["notch"]
    assert notch["figures"] == {"depth_db": 41.25, "tone_low_db": 38.2511, "tone_high_db": 36.904,
                                "freq_error_pct": -0.28247, "notch_hz": 16950.7}
    assert notch["integrator"] == "extracted"
    assert "sample" not in notch


def test_date_from_report(run):
    report = dict(REPORT, date="2026-12-24T10:42:18Z")
    (run / "report.json").write_text(json.dumps(report))
    result = read(run)
    assert result["date"] == "2026-12-24T10:42:18Z"
    assert result["date_source"] == "report.json"


@pytest.mark.parametrize("line", ["depth_db = 4l.25", "depth_db 41.25", "depth_db = nan", "41.25"])
def test_garbled_line_raises(run, line):
    log = run / "spec" / "notch" / "tt_speed_1" / "command.log"
    log.write_text(NOTCH_LOG + line + "\n")
    with pytest.raises(record.RecordError, match="command.log:7"):
        read(run)


def test_missing_figure_raises(run):
    log = run / "spec" / "notch" / "tt_speed_1" / "command.log"
    log.write_text(NOTCH_LOG.replace("notch_hz = 16950.7\n", ""))
    with pytest.raises(record.RecordError, match="no line 'notch_hz = number'"):
        read(run)


def test_missing_report_raises(run):
    (run / "report.json").unlink()
    with pytest.raises(record.RecordError, match="report.json: missing"):
        read(run)


def test_missing_spec_section_raises(run):
    report = json.loads(json.dumps(REPORT))
    del report["checks"]["spec"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(record.RecordError, match="checks.spec.items"):
        read(run)


def test_missing_bench_and_folder_raise(run, tmp_path):
    for path in (run / "spec" / "notch").rglob("*"):
        if path.is_file():
            path.unlink()
    with pytest.raises(record.RecordError, match="no run folders|command.log: missing"):
        read(run)
    with pytest.raises(record.RecordError, match="no such run folder"):
        read(tmp_path / "absent")


def test_worst_disagreeing_with_report_raises(run):
    report = json.loads(json.dumps(REPORT))
    report["figures"]["spec.output_offset"] = 2.75
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(record.RecordError, match="worst of values.csv"):
        read(run)


@pytest.mark.parametrize("limit, values, expected", [
    ({"min": 35.0, "max": None}, [62.5, 41.25, 50.0], 41.25),
    ({"min": None, "max": 2.0}, [0.193, 0.945, 0.5], 0.945),
    ({"min": -3.0, "max": 3.0}, [-1.25, 2.75, -3.5, 0.5], -3.5),
    ({"min": -0.05, "max": 0.05}, [0.0048, -0.0729, 0.1377, 0.0597], 0.1377),
    ({"min": -1.5, "max": 1.5}, [-0.28247, -0.193436], -0.28247),
])
def test_worst_in_any_order(limit, values, expected):
    for order in itertools.permutations(values):
        assert record.worst(list(order), limit) == expected


def test_worst_row_in_any_order(run):
    for order in (VALUES, VALUES[::-1], VALUES[2:] + VALUES[:2]):
        write_values(run / "spec" / "values.csv", order)
        rows = {row["name"]: row for row in read(run)["rows"]}
        assert rows["output_offset"]["worst"] == -3.5
        assert rows["output_offset"]["where"] == "fast_hot speed=0, 3sigma of 6 samples"
        assert rows["notch_depth"]["worst"] == 41.25


def test_record_written_and_plotted(run, tmp_path):
    # the magnitude plot draws the model at tt at both speeds
    for folder in ("tt_speed_0_sample_1", "tt_speed_1_sample_1"):
        (run / "spec" / "model" / folder).mkdir()
        (run / "spec" / "model" / folder / "command.log").write_text(MODEL_LOG)
    out = tmp_path / "record.json"
    script = ROOT / "scripts" / "signoff_record.py"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    integrator = tmp_path / "integrator"
    integrator.mkdir()
    (integrator / "report.json").write_text(json.dumps(dict(REPORT, name="integrator", verdict="PASS")))
    (integrator / "spec").mkdir()
    write_values(integrator / "spec" / "values.csv", [])
    stability = integrator / "spec" / "stability" / "tt_speed_0"
    stability.mkdir(parents=True)
    (stability / "command.log").write_text("pm_deg = 65.7888\npm_deg = 63.2967\npm_worst_deg = 63.2967\n")

    done = subprocess.run([sys.executable, str(script), str(run), str(integrator), "--out", str(out)],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    result = json.loads(out.read_text())
    assert "scripts/signoff_record.py" in result["generated_by"]
    assert result["sources"] == {"bakquad": str(run), "integrator": str(integrator)}
    assert result["configurations"]["integrator"]["runs"]["stability"][0]["figures"] == {
        "pm_deg": [65.7888, 63.2967], "pm_worst_deg": 63.2967}

    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_plots.py"), str(out),
                           "--out", str(tmp_path)], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    for name in ("magnitude.png", "offset_histogram.png", "notch_depth.png"):
        assert 0 < (tmp_path / name).stat().st_size < 60_000

    sheet = tmp_path / "datasheet.rst"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(out), "--out", str(sheet)],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    text = sheet.read_text()
    for number, title in enumerate(("Function", "Pins", "Conditions", "Results against the specification",
                                    "Magnitude response", "Output offset", "Notch", "Product model",
                                    "Drawn integrator", "Open items"), 1):
        assert f"\n{number}. {title}\n" in text
    # the offset table: three samples of -2.8813 mV at tt speed 0, the model's -2.5 mV and their difference
    assert "     - -2.88\n     - 0.00\n     - 2.88\n     - -2.50\n     - +0.38\n     - 0.58\n" in text
    assert "|mean|" not in text and "\\|mean\\|" in text


def test_missing_folder_fails_the_script(tmp_path):
    script = ROOT / "scripts" / "signoff_record.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "bakquad"), str(tmp_path / "integrator"),
                           "--out", str(tmp_path / "record.json")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such run folder" in done.stderr
    assert not (tmp_path / "record.json").exists()


def test_stretch_row_read_from_its_note(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["notes"].append(
        "stretch row output_noise, missed on the schematic: 1218.34 uV (at most 200) at fast_hot speed=1; "
        "2 values from 917.83 to 1218.3, 2 outside")
    (run / "report.json").write_text(json.dumps(report))
    write_values(run / "spec" / "values.csv", VALUES + [
        ("output_noise", "fast_hot speed=1", "1218.34", "uV", "schematic"),
        ("output_noise", "tt speed=0", "917.83", "uV", "schematic")])
    noise = run / "spec" / "noise" / "tt_speed_0"
    noise.mkdir(parents=True)
    (noise / "command.log").write_text("# estimate from .noise of the held phases\noutput_uvrms = 917.83\n")
    result = read(run)
    rows = {row["name"]: row for row in result["rows"]}
    assert rows["output_noise"]["status"] == "stretch"
    assert rows["output_noise"]["worst"] == 1218.34 and rows["output_noise"]["limit"] == {"min": None, "max": 200.0}
    assert result["runs"]["noise"][0]["messages"] == ["# estimate from .noise of the held phases"]


def test_row_in_values_but_neither_item_nor_stretch_raises(run):
    write_values(run / "spec" / "values.csv", VALUES + [("output_noise", "tt speed=0", "917.83", "uV", "schematic")])
    with pytest.raises(record.RecordError, match="output_noise are not in report.json"):
        read(run)


def test_paths_written_from_the_root():
    value = {"folder": "/m/main/build/signoff/bakquad", "notes": ["deck: no operating point in /m/main/build/x; seeded"],
             "other": "/m/mainline/build", "count": 3}
    assert record.relative(value, ["/m/main"]) == {
        "folder": "build/signoff/bakquad", "notes": ["deck: no operating point in build/x; seeded"],
        "other": "/m/mainline/build", "count": 3}
    # the longer of two nested roots is taken first
    assert record.relative("/m/main/sub/build/a", ["/m/main/sub", "/m/main"]) == "build/a"


def test_offset_sources_read_by_impedance(tmp_path):
    model = tmp_path / "sim" / "spec" / "model"
    for name, value in (("tt_speed_1.0", -0.25), ("tt_source_ohm_0.0_speed_1.0", -0.12),
                        ("fast_hot_agnd_ohm_10.0_speed_0.0", 0.4)):
        (model / name).mkdir(parents=True)
        (model / name / "command.log").write_text(f"transistor_offset_mv = {value}\nring_mv = 0.5\n")
    runs = {(run["corner"], run["speed"], run["source_ohm"], run["agnd_ohm"]): run["transistor_offset_mv"]
            for run in record.source_runs([tmp_path / "sim"])}
    assert runs == {("tt", 1, 1000.0, 100.0): -0.25, ("tt", 1, 0.0, 100.0): -0.12, ("fast_hot", 0, 1000.0, 10.0): 0.4}


def test_offset_sources_refuse_a_run_without_its_figure(tmp_path):
    run = tmp_path / "sim" / "spec" / "model" / "tt_speed_1.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("ring_mv = 0.5\n")
    with pytest.raises(record.RecordError, match="transistor_offset_mv"):
        record.source_runs([tmp_path / "sim"])
    with pytest.raises(record.RecordError, match="missing"):
        record.source_runs([tmp_path / "none"])
    (run.parent / "tt_sample_2").mkdir()
    (run / "command.log").write_text("transistor_offset_mv = 1\n")
    with pytest.raises(record.RecordError, match="folder name"):
        record.source_runs([tmp_path / "sim"])
