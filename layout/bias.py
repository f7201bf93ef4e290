#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bias.py   drawing of the bias generator
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from integrator import CELLS, METAL, SPINE, VIA, VIA_SIDE, Drawing, Stack, boxes, kit_cells, mos, tap_for  # noqa: E402
from integrator import write_cell  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Device table, from circuits/bias.sp
# ----------------------------------------------------------------------
# Single-finger units, by the netlist's device names: kind, w, l, net of
# the left strip, of the right strip, gate. xmn2 is drawn as its eight
# units, xmp1 and xmp2 as their two fingers each. Dummies have every
# terminal on their body net.
UNITS = {
    "xmn1":  ("n", 4,    1,   "vss",  "vbn",  "vbn"),
    "xmn2":  ("n", 4,    1,   "nr",   "vbp",  "vbn"),
    "dn":    ("n", 4,    1,   "vss",  "vss",  "vss"),
    "xmp1":  ("p", 5,    1,   "vdd",  "vbn",  "vbp"),
    "xmp2":  ("p", 5,    1,   "vdd",  "vbp",  "vbp"),
    "dp":    ("p", 5,    1,   "vdd",  "vdd",  "vdd"),
    "xmpu":  ("p", 0.15, 10,  "vdd",  "kick", "vss"),
    "xmdet": ("n", 4,    1,   "vss",  "kick", "vbn"),
    "xmst":  ("n", 1,    0.5, "vbp",  "vbn",  "kick"),
}

# NMOS pair: xmn1 at the centre of the eight xmn2 units, dummies at the
# row ends. PMOS mirror: the fingers of xmp1 and xmp2 in ABBA order.
PAIR   = ["dn xmn2 xmn2 xmn2 dn",
          "dn xmn2 xmn1 xmn2 dn",
          "dn xmn2 xmn2 xmn2 dn"]
MIRROR = "dp xmp1 xmp2 xmp2 xmp1 dp"

RESISTOR   = (0.5, 38.0)   # rppd w, l, as xr1
R_PITCH    = 0.8           # strip pitch; the marker layers of neighbours overlap
R_DUMMIES  = 1             # dummy strips on each side
R_GAP      = 2.0           # spine field to the resistor
PORTS      = ["vbp", "vbn", "vdd", "vss"]


# ----------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------
def unit(name):
    kind, w, l, left, right, gate = UNITS[name]
    element = mos(CELLS, kind, w, l, 1, left, right, gate)
    element.body = "vdd" if kind == "p" else "vss"
    return element


def tied(elements, kind):
    """Ties at the two ends of a row only, which keeps the matched rows
    symmetric. Every row is shorter than 40 um, so no diffusion lies more
    than 20 um from a tie (LU.b)."""
    net = "vss" if kind == "p" else "vdd"
    body = None if kind == "p" else "vdd"
    return [tap_for(kind, net, body)] + elements + [tap_for(kind, net, body)]


def draw_resistor(d, x0, y0):
    """xr1 between dummy strips. The lower ends and the dummies' upper
    ends are joined to vss on Metal1 and Metal2. Returns the (net, x, y)
    of the two via stacks up to Metal4."""
    cell = CELLS["rbar"]
    strips = [x0 + i * R_PITCH for i in range(2 * R_DUMMIES + 1)]
    for x in strips:
        d.top.add(gdstk.Reference(cell, (x, y0)))
    pads = sorted(boxes(cell, METAL[1]), key=lambda box: box[1])
    low, high = pads[0], pads[-1]
    centre = (low[0] + low[2]) / 2

    # lower ends on one Metal1 bar, led down to the vss stack
    d.box(METAL[1], strips[0] + low[0], y0 + low[1], strips[-1] + low[2], y0 + low[3])
    foot = y0 + low[1] - 0.6
    d.box(METAL[1], strips[R_DUMMIES] + centre - 0.2, foot, strips[R_DUMMIES] + centre + 0.2, y0 + low[3])

    # dummies' upper ends down to the bar on Metal2, beside xr1's top
    for i, x in enumerate(strips):
        if i == R_DUMMIES:
            continue
        d.via(1, x + centre, y0 + (high[1] + high[3]) / 2)
        d.via(1, x + centre, y0 + (low[1] + low[3]) / 2)
        d.box(METAL[2], x + centre - 0.1, y0 + low[1], x + centre + 0.1, y0 + high[3])

    top = (strips[R_DUMMIES] + centre, y0 + (high[1] + high[3]) / 2)
    d.stack(*top, 1, 4)
    d.stack(strips[R_DUMMIES] + centre, foot, 1, 4)
    return [("nr", *top), ("vss", strips[R_DUMMIES] + centre, foot)]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the bias generator.")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "build/layout/bias.gds")
    args = parser.parse_args()

    devices = sorted({(kind, w, l) for kind, w, l, *_ in UNITS.values()})
    resistor = ("rbar", "rppd", {"w": f"{RESISTOR[0]:g}u", "l": f"{RESISTOR[1]:g}u", "b": "0"})
    CELLS.update(kit_cells(args.out.parent / "pcells-bias", devices=devices, prefix="bias", extra=[resistor]))
    top = gdstk.Cell("bias")
    d = Drawing(top)
    stack = Stack(d, clocks=())

    # NMOS pair, start-up NMOS, then the PMOS mirror and pull-up in one well
    for row in PAIR:
        stack.row(tied([unit(name) for name in row.split()], "p"))
    stack.row(tied([unit("xmdet"), unit("xmst")], "p"))
    stack.row(tied([unit(name) for name in MIRROR.split()], "n") + tied([unit("xmpu")], "n")[1:], nwell=True)

    # resistor right of the spine field, its lower end level with the
    # first row
    nets = {net for net, *_ in stack.tracks} | set(PORTS) | {"nr"}
    x0 = stack.right + 2.0 + len(nets) * SPINE + R_GAP
    ends = draw_resistor(d, x0, 1.0)
    xs = stack.spines(stack.right + 2.0, [(net, y) for net, _, y in ends])
    for net, x, y in ends:
        d.box(METAL[4], xs[net] - 0.25, y - 0.25, x + 0.25, y + 0.25)
        d.square(VIA[3], xs[net], y, VIA_SIDE[3])

    for net in PORTS:
        ys = [y for n, y, _ in stack.tracks if n == net]
        d.label(3, xs[net], min(ys), net)

    write_cell(top, args.out)


if __name__ == "__main__":
    main()
