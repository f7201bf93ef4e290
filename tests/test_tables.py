# ------------------------------------------------------------------
# test_tables.py   parsing and window checks for the device tables
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tables"))

from sweep import usable_window  # noqa: E402
from wrdata import read_wrdata  # noqa: E402


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" v-sweep  @n.xm0.nsg13_lv_nmos[gm]  i(vrx)\n"
                    " 0.0e+00  1.0e-06  -2.0e-04\n"
                    " 5.0e-03  2.5e-06  -2.1e-04\n")
    table = read_wrdata(path)
    assert table["scale"] == [0.0, 0.005]
    assert table["@n.xm0.nsg13_lv_nmos[gm]"] == [1e-06, 2.5e-06]
    assert table["i(vrx)"] == [-2e-04, -2.1e-04]


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" v-sweep  a  b\n 0.0 1.0 2.0\n 0.1 1.0\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_usable_window_crossings():
    # falling margin crosses zero at 0.36 V, rising one at 0.32 V
    margins = {
        "a": [(0.30, 0.06), (0.35, 0.01), (0.40, -0.04)],
        "c": [(0.30, -0.02), (0.35, 0.03), (0.40, 0.08)],
    }
    assert usable_window(margins) == "0.320 to 0.360 V"


def test_usable_window_none():
    margins = {
        "a": [(0.30, -0.01), (0.35, -0.02), (0.40, -0.03)],
    }
    assert usable_window(margins) == "none"
