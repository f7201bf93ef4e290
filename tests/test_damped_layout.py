# ----------------------------------------------------------------------
# test_damped_layout.py   damped integrator's array map and wire estimates
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "layout"), str(ROOT / "scripts")]
import damped  # noqa: E402
import stability_deck  # noqa: E402
from bakquad.capacitors import COUNTS  # noqa: E402


def centroid(grid, name):
    places = [(r, c) for r, row in enumerate(grid) for c, (unit, _) in enumerate(row) if unit == name]
    return (sum(r for r, _ in places) / len(places) - (len(grid) - 1) / 2,
            sum(c for _, c in places) / len(places) - (len(grid[0]) - 1) / 2)


@pytest.mark.parametrize("change", [{}, {"D": 86, "Ci": 61}, {"D": 80, "Ci": 55, "Cb": 9, "Ce": 3}])
def test_the_map_follows_the_counts(change):
    counts = dict(COUNTS, **change)
    grid, plates = damped.array_map(24, counts)
    for key, name, top, bottom in damped.CAPACITORS:
        assert sum(unit == name for row in grid for unit, _ in row) == counts[key]
        assert plates[name] == (top, bottom)
        rows, columns = centroid(grid, name)
        assert abs(rows) <= 0.5 and abs(columns) <= 0.5


def test_each_column_holds_one_top_plate_and_end_dummies():
    grid, _ = damped.array_map(24)
    for c in range(len(grid[0])):
        column = [grid[r][c] for r in range(len(grid))]
        assert len({net for _, net in column}) == 1
        names = [name for name, _ in column]
        inner = [i for i, name in enumerate(names) if name != "dummy"]
        assert all(name != "dummy" for name in names[inner[0]:inner[-1] + 1])


def test_too_few_rows_for_the_shared_plate_fail():
    with pytest.raises(SystemExit):
        damped.array_map(8)


def test_wire_estimates_hang_on_the_schematic_only():
    text = stability_deck.open_cell(ROOT / "circuits/damped.sp", "damped")
    assert "xwires sn out x ab ae p2d p2db vss damped_wires" in text
    assert ".subckt damped_wires sn out x ab ae p2d p2db vss" in text
    assert "cwout  out  vss 40f" in text
    assert not any(line.startswith("cw") for line in (ROOT / "circuits/damped.sp").read_text().splitlines())
