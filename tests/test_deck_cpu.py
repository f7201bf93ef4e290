# ----------------------------------------------------------------------
# test_deck_cpu.py   CPU seconds read from a deck's log
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import deck_cpu  # noqa: E402

LOG = """\
Total analysis time (seconds) = 0.25
case 1: ramp 1e-06 pause 0 final 4.96 uA, start 0.49 us
Total analysis time (seconds) = 1.75
Total elapsed time (seconds) = 9.5
"""


def test_last_cumulative_count_is_taken():
    assert deck_cpu.analysis_seconds(LOG) == pytest.approx(1.75)


@pytest.mark.parametrize("bad", ["", "Total elapsed time (seconds) = 9.5\n", "Total analysis time (seconds) = \n"])
def test_a_log_without_the_count_fails(bad):
    with pytest.raises(ValueError):
        deck_cpu.analysis_seconds(bad)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/deck_cpu.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0 and "deck_cpu" in done.stderr


def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/deck_cpu.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), check=True)
    assert done.stdout.strip() == "cpu_s = 1.750"
