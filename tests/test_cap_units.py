# ----------------------------------------------------------------------
# test_cap_units.py   unit-capacitor blocks match their generator
# ----------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

from bakquad import capacitors

ROOT = Path(__file__).resolve().parents[1]


def unit_counts(path):
    counts = {}
    for name in re.findall(r"(?m)^xc(\w+?)_\d+ \w+ \w+ cap_cmim w=5\.77u l=5\.77u$", (ROOT / path).read_text()):
        counts[name] = counts.get(name, 0) + 1
    return counts


def test_integrator_counts():
    counts = unit_counts("circuits/integrator.sp")
    assert counts == {"c2": 39, "c1a": 2, "c1b": 2, "cp": 129, "ca1": capacitors.COUNTS["CA"], "ca2": capacitors.COUNTS["CA"]}


def test_damped_counts():
    assert unit_counts("circuits/damped.sp") == {"d": 166, "ci": 117, "cb": 16, "ce": 4}


def test_no_multiplier_on_units():
    for path in ("circuits/integrator.sp", "circuits/damped.sp"):
        assert not re.search(r"(?m)^x\S+ .*cap_cmim.* m=", (ROOT / path).read_text())


def test_committed_block_is_generated(tmp_path):
    for path in ("circuits/integrator.sp", "circuits/damped.sp"):
        (tmp_path / "circuits").mkdir(exist_ok=True)
        (tmp_path / path).write_text((ROOT / path).read_text())
    subprocess.run([sys.executable, str(ROOT / "scripts/cap_units.py")], cwd=tmp_path, check=True)
    for path in ("circuits/integrator.sp", "circuits/damped.sp"):
        assert (tmp_path / path).read_text() == (ROOT / path).read_text()


def test_missing_block_fails(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits/integrator.sp").write_text(".subckt integrator a b\n.ends\n")
    (tmp_path / "circuits/damped.sp").write_text((ROOT / "circuits/damped.sp").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cap_units.py")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0 and "no unit-capacitor block" in done.stderr
