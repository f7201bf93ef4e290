# ----------------------------------------------------------------------
# test_merge_fingers.py   merging extracted fingers
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """\
.subckt integrator a b p1 vdd vss
X0 n1 g n2 vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 n2 g n1 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X2 n1 g n2 vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X3 sn p1 sn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.47u l=0.13u pre_layout=0
X4 sn p1 sn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.47u l=0.13u pre_layout=0
C0 n1 vss 1f
.ends
"""


def test_parallel_fingers_merge_and_switches_stay():
    lines, fingers, devices, dropped = merge_fingers.merge(NETLIST.splitlines())
    assert (fingers, devices, dropped) == (5, 4, 0)
    merged = [line for line in lines if line.startswith("X0 ")]
    assert merged == ["X0 n1 g n2 vss sg13_lv_nmos w=10u l=1u ng=2 ad=2e-12 as=3e-12 pd=8e-06 ps=1e-05 pre_layout=0"]
    assert sum(line.startswith(("X3 ", "X4 ")) for line in lines) == 2
    assert any(line.startswith("X2 ") and "l=0.5u" in line and "ng=1" in line for line in lines)
    assert lines.index("C0 n1 vss 1f") < lines.index(".ends") and lines[-1] == ".ends"


def test_switches_on_the_delayed_phases_stay():
    lines = [".subckt damped x agnd p2d p2db vdd vss",
             "X0 x p2d agnd vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.2u l=0.13u pre_layout=0",
             "X1 agnd p2d x vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.2u l=0.13u pre_layout=0",
             "X2 x p2db agnd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2.4u l=0.13u pre_layout=0",
             "X3 agnd p2db x vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2.4u l=0.13u pre_layout=0",
             ".ends"]
    merged, fingers, devices, _ = merge_fingers.merge(lines)
    assert (fingers, devices) == (4, 4)
    assert all(" ng=1 " in line for line in merged if " sg13_lv_" in line)


def test_shorted_dummies_are_dropped_and_charge_dummies_stay():
    lines = [".subckt bias vbp vbn nr vdd vss",
             "X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0",
             "X1 vss vss cap_cmim l=5.77u w=5.77u",
             "X2 vss vss vss rppd l=38u w=0.5u b=0",
             "X3 nr vss vss rppd l=38u w=0.5u b=0",
             "X4 vbn vss cap_cmim l=5.77u w=5.77u",
             "X5 sn p1b sn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1.37u l=0.13u pre_layout=0",
             ".ends"]
    merged, fingers, devices, dropped = merge_fingers.merge(lines)
    assert (fingers, devices, dropped) == (1, 1, 3)
    assert [line.split()[0] for line in merged[1:-1]] == ["X3", "X4", "X5"]


@pytest.mark.parametrize("bad", [NETLIST.replace(".ends\n", ""), NETLIST.replace("X1 n2", "+ X1 n2"),
                                 NETLIST.replace("w=5u l=1u pre_layout=0\nX1", "w=5u l=1u ng=2 pre_layout=0\nX1"),
                                 NETLIST.replace("as=2p", "as=2q")])
def test_garbled_netlists_fail(bad):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(bad.splitlines())


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "merge_fingers" in done.stderr
