# ----------------------------------------------------------------------
# test_rules.py   planted and clean cases for the rule script
# ----------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rules.py"
sys.path.insert(0, str(ROOT / "scripts"))
import rules  # noqa: E402

# layer numbers typed from the kit's layer table, so a misread table fails here
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
VIA1      = (19, 0)
VIA4      = (66, 0)
TOPVIA1   = (125, 0)
TOPVIA2   = (133, 0)


def write_gds(path, shapes, top="dut"):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_script(gds, top="dut"):
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), top],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def violations(output, rule):
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == rule:
            if "nothing" in line:
                return None
            return int(words[3])
    raise AssertionError(f"{rule} not printed:\n{output}")


def tie(x, y, size=2.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# ----------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------
def test_layer_numbers_from_the_kit():
    layers = rules.read_kit_layers(rules.kit_layer_file())
    assert layers["Activ.drawing"] == ACTIV
    assert layers["pSD.drawing"] == PSD
    assert layers["NWell.drawing"] == NWELL
    assert layers["Metal1.drawing"] == METAL1
    assert layers["Metal2.drawing"] == METAL2
    assert layers["Metal5.drawing"] == METAL5
    assert layers["TopMetal1.drawing"] == TOPMETAL1
    assert layers["TopMetal2.drawing"] == TOPMETAL2
    assert layers["Via1.drawing"] == VIA1
    assert layers["Via4.drawing"] == VIA4
    assert layers["TopVia1.drawing"] == TOPVIA1
    assert layers["TopVia2.drawing"] == TOPVIA2


def test_garbled_layer_table_fails(tmp_path):
    table = tmp_path / "broken.lyp"
    table.write_text("<layer-properties><properties><name>Activ.drawing")
    with pytest.raises(rules.RuleError):
        rules.read_kit_layers(table)


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------
@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
def test_latchup_straight_gap(tmp_path, reach, expected):
    # far side of a 1 um N+ strip at the given distance from the tie
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(1 + reach, 0, 2 + reach, 2))
    code, output = run_script(gds)
    assert violations(output, "LU.b") == expected
    assert code == (1 if expected else 0)


def test_latchup_measures_far_end_not_centre(tmp_path):
    # centre 17 um from the tie, far end 24 um
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(12, 0, 26, 2))
    code, output = run_script(gds)
    assert violations(output, "LU.b") == 1
    assert "8.000 um2 beyond reach" in output
    assert code == 1


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (15.0, 1)])
def test_latchup_diagonal_is_euclidean(tmp_path, offset, expected):
    # far corner 19.8 um and 21.2 um from the tie corner: a square grow passes both
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0) + n_plus(1 + offset, 1 + offset, 2 + offset, 2 + offset))
    code, output = run_script(gds)
    assert violations(output, "LU.b") == expected


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + n_plus(10, 0, 12, 2) + [(NWELL, (-3, -3, 5, 5))]
    code, output = run_script(write_gds(tmp_path / "lu.gds", shapes))
    assert violations(output, "LU.b") == 1
    assert code == 1


def test_latchup_n_plus_in_nwell_is_not_checked(tmp_path):
    shapes = tie(0, 0) + n_plus(60, 0, 62, 2) + [(NWELL, (55, -5, 70, 10)), (METAL1, (0, 0, 1, 1))]
    code, output = run_script(write_gds(tmp_path / "lu.gds", shapes))
    assert violations(output, "LU.b") is None
    assert "nothing to check" in output
    assert code == 0


def test_latchup_ring_tie_covers_its_inside(tmp_path):
    # one tie polygon with a hole, the centre of the hole 18 um from it
    ring = [(ACTIV, (0, 0, 40, 2)), (ACTIV, (0, 38, 40, 40)), (ACTIV, (0, 0, 2, 40)),
            (ACTIV, (38, 0, 40, 40)), (PSD, (-1, -1, 41, 3)), (PSD, (-1, 37, 41, 41)),
            (PSD, (-1, -1, 3, 41)), (PSD, (37, -1, 41, 41))]
    code, output = run_script(write_gds(tmp_path / "ring.gds", ring + n_plus(10, 10, 30, 30)))
    assert violations(output, "LU.b") == 0
    assert code == 0


def test_latchup_without_any_tie_fails(tmp_path):
    code, output = run_script(write_gds(tmp_path / "lu.gds", n_plus(0, 0, 2, 2)))
    assert violations(output, "LU.b") == 1
    assert code == 1


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------
def wide_and_narrow(layer, wide_width, space, run, narrow_width=0.2):
    return [(layer, (0, 0, wide_width, run)),
            (layer, (wide_width + space, 0, wide_width + space + narrow_width, run))]


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2.e"), (METAL3, "M3.e"),
                                         (METAL4, "M4.e"), (METAL5, "M5.e")])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_wide_metal_n(tmp_path, layer, rule, space, expected):
    gds = write_gds(tmp_path / "m.gds", wide_and_narrow(layer, 1.0, space, 5.0))
    code, output = run_script(gds)
    assert violations(output, rule) == expected
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_wide_metal1(tmp_path, space, expected):
    gds = write_gds(tmp_path / "m.gds", wide_and_narrow(METAL1, 0.5, space, 5.0))
    code, output = run_script(gds)
    assert violations(output, "M1.e") == expected


def test_narrow_lines_keep_the_plain_space(tmp_path):
    gds = write_gds(tmp_path / "m.gds", wide_and_narrow(METAL2, 0.36, 0.23, 5.0))
    code, output = run_script(gds)
    assert violations(output, "M2.e") == 0
    assert code == 0


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_wide_metal_run(tmp_path, run, expected):
    shapes = [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (1.23, 2.0, 1.43, 2.0 + run))]
    code, output = run_script(write_gds(tmp_path / "m.gds", shapes))
    assert violations(output, "M2.e") == expected


@pytest.mark.parametrize("space, run, expected", [(0.5, 12.0, 1), (0.65, 12.0, 0), (0.5, 9.0, 0)])
def test_very_wide_metal(tmp_path, space, run, expected):
    gds = write_gds(tmp_path / "m.gds", wide_and_narrow(METAL3, 12.0, space, run, narrow_width=12.0))
    code, output = run_script(gds)
    assert violations(output, "M3.f") == expected
    assert violations(output, "M3.e") == 0


@pytest.mark.parametrize("width, space, expected", [(6.0, 4.0, 1), (6.0, 5.5, 0), (4.0, 4.0, 0)])
def test_topmetal2(tmp_path, width, space, expected):
    gds = write_gds(tmp_path / "m.gds", wide_and_narrow(TOPMETAL2, width, space, 60.0, narrow_width=3.0))
    code, output = run_script(gds)
    assert violations(output, "TM2.bR") == expected


def test_two_wide_lines_are_checked_against_each_other(tmp_path):
    gds = write_gds(tmp_path / "m.gds", wide_and_narrow(METAL2, 1.0, 0.23, 5.0, narrow_width=1.0))
    code, output = run_script(gds)
    assert violations(output, "M2.e") == 1


@pytest.mark.parametrize("shapes", [
    [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (0.4, 5.0, 0.6, 8.0))],
    [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (1.0, 2.0, 4.0, 2.2))],
    [(METAL1, (0, 0, 12.0, 12.0)), (METAL1, (12.0, 5.0, 20.0, 5.2))],
], ids=["narrowing", "stub", "very-wide-stub"])
def test_one_net_that_narrows_is_clean(tmp_path, shapes):
    code, output = run_script(write_gds(tmp_path / "m.gds", shapes))
    assert "violations = 0" in output and "violations = 1" not in output
    assert code == 0


def test_notch_of_one_polygon_is_caught(tmp_path):
    # a narrow finger of the same net folded back beside a wide line
    shapes = [(METAL2, (0, 0, 1.0, 5.0)), (METAL2, (0, 5.0, 1.43, 5.3)), (METAL2, (1.23, 1.0, 1.43, 5.3))]
    code, output = run_script(write_gds(tmp_path / "m.gds", shapes))
    assert violations(output, "M2.e") >= 1


# ----------------------------------------------------------------------
# Whole vias
# ----------------------------------------------------------------------
def square(layer, x, y, side):
    return (layer, (x - side / 2, y - side / 2, x + side / 2, y + side / 2))


@pytest.mark.parametrize("strap_top, expected", [(0.0, 1), (1.0, 0)], ids=["ends-at-centre", "runs-on"])
def test_topvia2_at_the_end_of_its_strap(tmp_path, strap_top, expected):
    # a TopVia2 on a TopMetal1 pad, at the end of a 2 um TopMetal2 strap
    shapes = [square(TOPMETAL1, 0, 0, 1.9), square(TOPVIA2, 0, 0, 0.9),
              (TOPMETAL2, (-1.0, -5.0, 1.0, strap_top))]
    code, output = run_script(write_gds(tmp_path / "v.gds", shapes))
    assert violations(output, "TV2.d") == expected
    assert violations(output, "TV2.c") == 0
    assert code == (1 if expected else 0)
    if expected:
        assert "0.405 um2 outside TopMetal2" in output


def test_via1_corner_outside_metal1(tmp_path):
    shapes = [(METAL1, (0, 0, 0.4, 0.4)), (METAL2, (0, 0, 0.5, 0.5)), (VIA1, (0.25, 0.25, 0.44, 0.44))]
    code, output = run_script(write_gds(tmp_path / "v.gds", shapes))
    assert violations(output, "V1.c") == 1
    assert code == 1


def test_topvia1_with_no_topmetal1(tmp_path):
    shapes = [square(METAL5, 0, 0, 0.62), square(TOPVIA1, 0, 0, 0.42)]
    code, output = run_script(write_gds(tmp_path / "v.gds", shapes))
    assert violations(output, "TV1.c") == 0
    assert violations(output, "TV1.d") == 1
    assert violations(output, "TV2.d") is None


# ----------------------------------------------------------------------
# Inputs that can't be measured
# ----------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    code, output = run_script(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in output


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, output = run_script(gds)
    assert code == 2


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "m.gds", [(METAL1, (0, 0, 1, 1))])
    code, output = run_script(gds, top="integrator")
    assert code == 2
    assert "no cell integrator" in output


def test_cell_with_nothing_to_measure_fails(tmp_path):
    gds = write_gds(tmp_path / "m.gds", [((63, 0), (0, 0, 1, 1))])
    code, output = run_script(gds)
    assert code == 2
    assert "nothing to check" in output
