# ----------------------------------------------------------------------
# test_bench_cpu.py   CPU seconds summed over a sign-off run's benches
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_cpu  # noqa: E402


def make_run(folder, name, text):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_sums_runs_of_both_kinds_and_counts_the_silent(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "model" / "tt_speed_0", "command.log", "transistor_offset_mv = 0.5\ncpu_s = 120.5\n")
    make_run(spec / "model" / "tt_speed_1", "command.log", "cpu_s = 9.0\ncpu_s = 80.25\n")
    make_run(spec / "clkgen" / "tt", "post.log", "cpu_s = 3.5\n")
    make_run(spec / "clkgen" / "fast_hot", "run.log", "gap12_ns = 1.9\n")
    rows = {row[0]: row[1:] for row in bench_cpu.table(spec)}
    assert rows["model"] == (2, 0, pytest.approx(200.75), pytest.approx(80.25), pytest.approx(120.5))
    runs, unprinted, seconds, least, most = rows["clkgen"]
    assert (runs, unprinted, seconds, least, most) == (2, 1, 3.5, 3.5, 3.5)


def test_missing_spec_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/bench_cpu.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "is missing" in done.stderr
