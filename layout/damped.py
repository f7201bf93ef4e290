#!/usr/bin/env python3
# ----------------------------------------------------------------------
# damped.py   drawing of the damped integrator
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]
import integrator as shared                  # noqa: E402
from bakquad.capacitors import COUNTS        # noqa: E402
from scripts.cap_units import CELLS as UNITS  # noqa: E402
from integrator import EXIT, PLATE, SPINE, UNIT  # noqa: E402
from integrator import spines_and_labels, write_cell  # noqa: E402

# ----------------------------------------------------------------------
# Device table, from circuits/damped.sp
# ----------------------------------------------------------------------
# Capacitors: count name, instance name, top plate, bottom plate. The
# unit counts are read from bakquad/capacitors.py.
CAPACITORS = UNITS["circuits/damped.sp"]

# Transmission gates: name, a, b, on, onb, nmos w, l (pmos is 2 w)
GATES = [
    ("xsab", "ab", "v1",   "p2",   "p2b",  4.0, 0.5),
    ("xrab", "ab", "agnd", "p1e",  "p1eb", 0.5, 0.13),
    ("xsae", "ae", "out",  "p1",   "p1b",  1.0, 0.5),
    ("xrae", "ae", "agnd", "p2d",  "p2db", 0.5, 0.13),
    ("xrx",  "x",  "agnd", "p2d",  "p2db", 1.2, 0.13),
    ("xsx",  "x",  "sn",   "p1e",  "p1eb", 1.2, 0.13),
    ("xdx",  "sn", "sn",   "p1eb", "p1e",  0.6, 0.13),
]

# Plate-B release delay: name, type, w, l, output, input. Sources and
# bodies are on the supply of their type.
DELAY = [
    ("xd2n",  "n", 1.8, 0.3,  "p2dn", "p2e"),
    ("xd2an", "n", 1.0, 0.13, "p2d",  "p2dn"),
    ("xd2bn", "n", 0.5, 0.13, "p2db", "p2d"),
    ("xd2p",  "p", 4.2, 0.3,  "p2dn", "p2e"),
    ("xd2ap", "p", 2.4, 0.13, "p2d",  "p2dn"),
    ("xd2bp", "p", 1.2, 0.13, "p2db", "p2d"),
]

# OTA2 ports as the damped integrator connects them
OTA_PORTS = dict(shared.OTA_PORTS, inp="agnd")

PORTS = ["vin", "v1", "out", "agnd", "vbp", "vbn", "full", "fullb",
         "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "vdd", "vss"]

# The delayed phases switch plates as the phases do, so their tracks lie
# between vss shields and their spines stand left of the rows.
CLOCKS = shared.CLOCKS + ["p2dn", "p2d", "p2db"]

LETTERS = {"d": "D", "ci": "i", "cb": "b", "ce": "e", "dummy": "."}


# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------
def spread(major, minor, count_major, count_minor):
    """A column's units with the minor ones spread evenly and
    symmetrically among the major ones."""
    total = count_major + count_minor
    places = set()
    for j in range(count_minor // 2):
        place = int((j + 0.5) * total / count_minor)
        places |= {place, total - 1 - place}
    if count_minor % 2:
        places.add((total - 1) // 2)
    return [minor if i in places else major for i in range(total)]


def column(units, rows, net):
    """A column of units centred between dummies on its top-plate net,
    the extra dummy at the foot."""
    spare = rows - len(units)
    head = spare // 2
    return [("dummy", net)] * head + [(name, net) for name in units] + [("dummy", net)] * (spare - head)


def half_columns(share, rows):
    """Columns of one half from the centre outward. D and Ci take whole
    columns in turn, each time the one with the larger part of its units
    left, and the last column of each is shared."""
    left = dict(share)
    out = []
    while left["d"] or left["ci"]:
        first = max(("d", "ci"), key=lambda name: left[name] / share[name] if share[name] else 0.0)
        other = "ci" if first == "d" else "d"
        take = min(rows, left[first])
        fill = min(rows - take, left[other])
        left[first] -= take
        left[other] -= fill
        major, minor = (first, other) if take >= fill else (other, first)
        units = spread(major, minor, max(take, fill), min(take, fill))
        out.append(column(units, rows, "sn"))
    return out


def array_map(rows, counts=COUNTS):
    """Capacitor and top-plate net of every inner unit. Cb and Ce fill the
    centre column, Ce in its middle. D and Ci fill the columns either side
    of it, the right half mirroring the left, so that each capacitor has
    its centroid on the centre of the array. An odd count gives its extra
    unit to the left half."""
    plates = {name: (top, bottom) for _, name, top, bottom in CAPACITORS}
    units = {name: counts[key] for key, name, *_ in CAPACITORS}
    if units["cb"] + units["ce"] > rows:
        raise SystemExit(f"damped: Cb and Ce hold {units['cb'] + units['ce']} units, more than {rows} rows")

    centre = column(spread("cb", "ce", units["cb"], units["ce"]), rows, "x")
    left = half_columns({name: units[name] - units[name] // 2 for name in ("d", "ci")}, rows)
    right = half_columns({name: units[name] // 2 for name in ("d", "ci")}, rows)
    right += [column([], rows, "sn")] * (len(left) - len(right))
    if len(right) != len(left):
        raise SystemExit(f"damped: the halves take {len(left)} and {len(right)} columns")
    columns = left[::-1] + [centre] + right
    grid = [[columns[c][r] for c in range(len(columns))] for r in range(rows)]

    placed = {name: sum(1 for row in grid for unit, _ in row if unit == name) for name in units}
    if placed != units:
        raise SystemExit(f"damped: the map holds {placed}, not {units}")
    return grid, plates


def array_text(grid):
    """The inner array, one letter a unit, with its ring of dummies, and
    each capacitor's centroid from the centre in unit pitches."""
    ring = "." * (len(grid[0]) + 2)
    lines = [ring] + ["." + "".join(LETTERS[name] for name, _ in row) + "." for row in grid] + [ring]
    middle_r, middle_c = (len(grid) - 1) / 2, (len(grid[0]) - 1) / 2
    for name in ("d", "ci", "cb", "ce"):
        places = [(r, c) for r, row in enumerate(grid) for c, (unit, _) in enumerate(row) if unit == name]
        dx = sum(c for _, c in places) / len(places) - middle_c
        dy = middle_r - sum(r for r, _ in places) / len(places)
        lines.append(f"{LETTERS[name]}  {len(places):3d} units, centroid {dx:+.3f} {dy:+.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the damped integrator cell.")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "build/layout/damped.gds")
    parser.add_argument("--rows", type=int, default=24)
    parser.add_argument("--map", action="store_true", help="print the array map and stop")
    args = parser.parse_args()

    grid, plates = array_map(args.rows)
    if args.map:
        print(array_text(grid))
        return

    delay = [(kind, w, l) for _, kind, w, l, *_ in DELAY]
    cells = shared.CELLS
    cells.update(shared.kit_cells(args.out.parent / "damped_pcells", gates=GATES, switches=(), devices=delay,
                                  prefix="damped"))
    top = gdstk.Cell("damped")
    d = shared.Drawing(top)
    stack = shared.Stack(d, CLOCKS)

    # switches and the release delay: one nmos row and one pmos row
    nmos = [shared.mos(cells, "n", w, l, 1, a, b, on, rise=True) for _, a, b, on, _, w, l in GATES]
    pmos = [shared.mos(cells, "p", 2 * w, l, 1, a, b, onb, rise=True) for _, a, b, _, onb, w, l in GATES]
    for _, kind, w, l, output, source in DELAY:
        supply = "vss" if kind == "n" else "vdd"
        (nmos if kind == "n" else pmos).append(shared.mos(cells, kind, w, l, 1, output, supply, source, rise=True))
    for element in pmos:
        element.body = "vdd"
    stack.row(shared.with_ties(nmos, "p", "vss"))
    stack.row(shared.with_ties(pmos, "n", "vdd", "vdd"), nwell=True)

    shared.draw_ota(d, stack, OTA_PORTS)

    # capacitor array to the right of the spines, its top edge level with
    # the top row
    rows, columns = len(grid), len(grid[0])
    spine_x0 = stack.right + 2.0
    nets = {net for net, *_ in stack.tracks} | set(PORTS) | {bottom for _, bottom in plates.values()} | {"vss", "sn", "x"}
    nets = [net for net in nets if net not in CLOCKS]
    array_x0 = spine_x0 + len(nets) * SPINE + 4.0 + PLATE
    array_y0 = stack.y - UNIT - EXIT - 1.0
    points = shared.draw_array(d, (grid, plates), array_x0, array_y0, rows, columns)
    if any(side > 0 for _, side, *_ in points):
        raise SystemExit("damped: a plate leaves the array at its top edge")

    # bottom edge bus and row tracks to the spines
    lines = shared.bottom_bus(d, points, CLOCKS)
    spines_and_labels(d, stack, spine_x0, lines, PORTS)
    write_cell(top, args.out)


if __name__ == "__main__":
    main()
