#!/usr/bin/env python3
# ----------------------------------------------------------------------
# integrator.py   drawing of the offset-compensated integrator
# ----------------------------------------------------------------------
import argparse
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Device table, from circuits/integrator.sp, tgate.sp and ota.sp
# ----------------------------------------------------------------------
# Capacitor units of 5.77 um cap_cmim: name, units, top plate, bottom plate
CAPACITORS = [
    ("c2",  39,  "sn", "out"),
    ("c1a", 2,   "b",  "a1"),
    ("c1b", 2,   "b",  "a2"),
    ("cp",  129, "q",  "out"),
    ("ca1", 133, "o1", "sn"),
    ("ca2", 133, "o2", "agnd"),
]

# Transmission gates: name, a, b, on, onb, nmos w, l (pmos is 2 w)
GATES = [
    ("sa1", "a1", "vin",  "p2",  "p2b",  1.0, 0.5),
    ("ra1", "a1", "agnd", "p1e", "p1eb", 0.5, 0.13),
    ("sa2", "a2", "vfb",  "p2",  "p2b",  1.0, 0.5),
    ("ra2", "a2", "agnd", "p1e", "p1eb", 0.5, 0.13),
]

# NMOS switches on the plates near agnd, and the dummies on sn, in the
# order of their row: name, a, b, gate, w, l. The b switches sit at the
# end nearest C1.
NSWITCHES = [
    ("dq",  "sn", "sn",   "p1b", 1.37, 0.13),
    ("sq",  "q",  "sn",   "p1e", 3.0, 0.13),
    ("rq",  "q",  "agnd", "p2e", 3.0, 0.13),
    ("so2", "o2", "sn",   "p1e", 3.0, 0.13),
    ("sm",  "o1", "o2",   "p2e", 3.0, 0.13),
    ("ro1", "o1", "agnd", "p1e", 3.0, 0.13),
    ("do2", "sn", "sn",   "p1b", 1.37, 0.13),
    ("rb",  "b",  "agnd", "p1e", 0.3, 0.13),
    ("sb",  "b",  "sn",   "p2e", 0.3, 0.13),
]

# OTA1 units in the OTA's own net names, each drawn as one kit device:
# name, type, w, l, fingers, net of the even diffusion strips, of the odd
# ones, gate. Copies with m= in the netlist are drawn as one device with
# all their fingers, and dummies have every terminal on one net.
OTA = {
    "pair": [  # body tail, interdigitated ABBAABBA between dummies
        ("dp",  "p", 16, 1.0, 2, "tail", "tail", "tail"),
        ("m1",  "p", 16, 1.0, 2, "tail", "p1",   "inn"),
        ("m2",  "p", 16, 1.0, 2, "tail", "p2",   "inp"),
        ("m2",  "p", 16, 1.0, 2, "tail", "p2",   "inp"),
        ("m1",  "p", 16, 1.0, 2, "tail", "p1",   "inn"),
        ("m1",  "p", 16, 1.0, 2, "tail", "p1",   "inn"),
        ("m2",  "p", 16, 1.0, 2, "tail", "p2",   "inp"),
        ("m2",  "p", 16, 1.0, 2, "tail", "p2",   "inp"),
        ("m1",  "p", 16, 1.0, 2, "tail", "p1",   "inn"),
        ("dp",  "p", 16, 1.0, 2, "tail", "tail", "tail"),
    ],
    "mirror": [  # ABBA between dummies, output cascode beside
        ("dn",  "n", 12, 1.0, 2, "vss",  "vss",  "vss"),
        ("m3",  "n", 12, 1.0, 2, "vss",  "d1",   "d1"),
        ("m4",  "n", 12, 1.0, 2, "vss",  "s4",   "d1"),
        ("m4",  "n", 12, 1.0, 2, "vss",  "s4",   "d1"),
        ("m3",  "n", 12, 1.0, 2, "vss",  "d1",   "d1"),
        ("dn",  "n", 12, 1.0, 2, "vss",  "vss",  "vss"),
        ("m4c", "n", 48, 2.0, 8, "s4",   "out1", "vcas"),
    ],
    "bleed": [
        ("b1a", "n", 4,  1.0,  1, "p1",  "bm1",  "vbn"),
        ("b1c", "n", 4,  1.0,  1, "bm1", "vss",  "vbn"),
        ("b1b", "n", 8,  1.0,  2, "bs",  "p1",   "vbn"),
        ("b2b", "n", 8,  1.0,  2, "bs",  "p2",   "vbn"),
        ("b2c", "n", 4,  1.0,  1, "vss", "bm2",  "vbn"),
        ("b2a", "n", 4,  1.0,  1, "bm2", "p2",   "vbn"),
        ("sb",  "n", 4,  0.13, 1, "bs",  "vss",  "full"),
    ],
    "cascode_bias": [
        ("mbt", "n", 56, 2.0, 8, "nb",  "vcas", "vcas"),
        ("mbb", "n", 40, 2.0, 8, "vss", "nb",   "nb"),
    ],
    "second": [
        ("m6",  "n", 24, 0.5,  6,  "vss",  "out", "out1"),
        ("m6b", "n", 72, 0.5,  18, "vss",  "out", "g6"),
        ("s6",  "n", 2,  0.13, 1,  "out1", "g6",  "full"),
        ("s6d", "n", 0.5, 0.13, 1, "g6",   "vss", "fullb"),
    ],
    "tail": [
        ("mt0", "p", 20, 1.0, 4, "vdd", "t0",   "vbp"),
        ("st0", "p", 2,  0.13, 1, "t0",  "tail", "vss"),
        ("mt1", "p", 20, 1.0, 4, "vdd", "t1",   "vbp"),
        ("st1", "p", 2,  0.13, 1, "t1",  "tail", "fullb"),
        ("mt2", "p", 20, 1.0, 4, "vdd", "t2",   "vbp"),
        ("st2", "p", 2,  0.13, 1, "t2",  "tail", "fullb"),
        ("mt3", "p", 20, 1.0, 4, "vdd", "t3",   "vbp"),
        ("st3", "p", 2,  0.13, 1, "t3",  "tail", "fullb"),
        ("mcb", "p", 10, 1.0, 2, "vdd", "vcas", "vbp"),
    ],
    "cascode_p": [  # bulks on vdd
        ("m1c", "p", 16, 1.0, 2, "p1",   "d1",   "vss"),
        ("m2c", "p", 16, 1.0, 2, "p2",   "out1", "vss"),
    ],
    "load": [
        ("ml0", "p", 80, 1.0, 16, "vdd", "l0",  "vbp"),
        ("sl0", "p", 8,  0.13, 2, "l0",  "out", "vss"),
        ("ml1", "p", 80, 1.0, 16, "vdd", "l1",  "vbp"),
        ("sl1", "p", 8,  0.13, 2, "l1",  "out", "fullb"),
        ("ml2", "p", 80, 1.0, 16, "vdd", "l2",  "vbp"),
        ("sl2", "p", 8,  0.13, 2, "l2",  "out", "fullb"),
        ("ml3", "p", 80, 1.0, 16, "vdd", "l3",  "vbp"),
        ("sl3", "p", 8,  0.13, 2, "l3",  "out", "fullb"),
    ],
}
BODIES = {"pair": "tail", "mirror": "vss", "bleed": "vss", "cascode_bias": "vss", "second": "vss",
          "tail": "vdd", "cascode_p": "vdd", "load": "vdd"}
# OTA1 ports as the integrator connects them; other OTA nets get a prefix
OTA_PORTS = {"inp": "ref", "inn": "sn", "out": "out", "vbp": "vbp", "vbn": "vbn", "full": "full",
             "fullb": "fullb", "vdd": "vdd", "vss": "vss"}
RESISTOR = ("rz", 1.0, 4.0, "nz", "out1")          # w, l, upper end, lower end
MILLER   = ("cc", 30.6, "out", "nz")                # side, top plate, bottom plate

PORTS = ["vin", "vfb", "out", "agnd", "ref", "vbp", "vbn", "full", "fullb",
         "p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "vdd", "vss"]

# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
VIA_SIDE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
PAD_SIDE = {1: 0.40, 2: 0.40, 3: 0.40, 4: 0.40, 5: 0.62, 6: 1.90, 7: 2.0}

UNIT      = 5.77     # cap_cmim unit side
PITCH     = 7.6      # unit pitch, both ways
PLATE     = 0.6      # Metal5 beyond the MIM
EXIT      = 2.4      # MIM edge to the centre of a column's via stack
LINE_X    = 1.0      # bottom-plate line of a column, from the unit's left edge
TRACK     = 0.6      # Metal2 channel track pitch
TRACK_W   = 0.3
SPINE     = 0.6      # Metal3 spine pitch
SPINE_W   = 0.3
ROW_TRACK = 1.4      # Metal2 track pitch under the array
ROW_W     = 0.38
BUS       = 0.8      # Metal4 edge bus pitch
BUS_W     = 0.5
LINE_W    = 0.26     # Metal1 terminal lines
TAP_EVERY = 15.0     # most row length between two ties
ROW_WIDTH = 70.0     # longer rows are folded
LEFT_GAP  = 1.2      # rows' left end to the vss shield spine

# Nets that hold summing-node charge in one phase or the other. A wire
# beside one of them that carries a signal or a clock moves charge into
# sn, so in every channel, bus and the spine field they are kept together
# and an agnd track stands between them and the rest.
FAMILY = ["sn", "b", "q", "o2", "o1"]
QUIET  = {"agnd", "vss", "vdd", "ref", "vbp"}

# Clocks. Their spines stand on the left of the rows, so that their
# tracks never cross the spine field, and in every channel they lie
# between vss shields. Wiring from a clock to sn, to a plate, or to agnd,
# vin and vfb (whose edges the plates sample) leaves charge on sn each
# period, about 1 fC per fF.
CLOCKS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb"]

# OTA1's folding nodes. Coupling between them adds a pole-zero pair that
# cost several degrees of margin in the gap, so they are kept apart.
APART  = ("ota_p1", "ota_p2")

# Plates whose stray moves the charge balance. They leave the array at
# its top edge only, run on Metal4 lines of their own well apart, and
# reach the switches of the top row directly, never through a channel
# or the spine field.
DIRECT     = ["b", "q", "o2", "o1"]
DIRECT_GAP = 3.0     # pitch of their Metal4 lines
JOG        = 0.7     # riser offset from a switch strip

# Columns of each half of the array, from the outer edge to the centre.
# Columns of one capacitor lie together, so that few top plates of two
# DIRECT nets face each other. The bottom plates beside each other are
# out and out, out and agnd, agnd and sn: an sn plate beside one on out
# would add to C2 and move the notch.
ORDER = ["c2", "cp", "cp", "cp", "ca2", "ca2", "ca2", "ca1", "ca1", "ca1"]

# ----------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------
class Drawing:
    def __init__(self, top):
        self.top = top

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, level, x, y):
        """Via between metal level and the one above, with pads on both."""
        self.square(VIA[level], x, y, VIA_SIDE[level])
        self.square(METAL[level], x, y, PAD_SIDE[level])
        self.square(METAL[level + 1], x, y, PAD_SIDE[level + 1])

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def label(self, level, x, y, text):
        layer = METAL[level][0]
        self.square((layer, 2), x, y, 0.2)
        self.top.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
        self.top.add(gdstk.Label(text, (x, y), layer=layer, texttype=2))


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------
def mos_name(kind, w, l, ng):
    return f"{kind}mos_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def kit_cells(folder, gates=GATES, switches=NSWITCHES, devices=(), prefix="integrator", extra=()):
    """Write the kit PCells that the drawing needs and read them back.
    Devices are more single-finger transistors: kind, w, l. Extra holds
    other kit cells: name, PCell, parameters."""
    wanted = {}
    for rows in OTA.values():
        for _, kind, w, l, ng, *_ in rows:
            wanted[mos_name(kind, w, l, ng)] = [f"{kind}mos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}]
    for *_, w, l in gates:
        wanted[mos_name("n", w, l, 1)] = ["nmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}]
        wanted[mos_name("p", 2 * w, l, 1)] = ["pmos", {"w": f"{2 * w:g}u", "l": f"{l:g}u", "ng": "1"}]
    for *_, w, l in switches:
        wanted[mos_name("n", w, l, 1)] = ["nmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}]
    for kind, w, l in devices:
        wanted[mos_name(kind, w, l, 1)] = [f"{kind}mos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}]
    wanted["unit"] = ["cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}]
    wanted["miller"] = ["cmim", {"w": f"{MILLER[1]}u", "l": f"{MILLER[1]}u"}]
    wanted["rz"] = ["rppd", {"w": f"{RESISTOR[1]:g}u", "l": f"{RESISTOR[2]:g}u", "b": "0"}]
    wanted["ptap"] = ["ptap1", {"w": "1u", "l": "1u"}]
    wanted["ntap"] = ["ntap1", {"w": "1u", "l": "1u"}]
    wanted.update({name: [pcell, params] for name, pcell, params in extra})

    folder.mkdir(parents=True, exist_ok=True)
    request, out = folder / "pcells.json", folder / "pcells.gds"
    request.write_text(json.dumps([[name, *spec] for name, spec in wanted.items()], indent=1))
    python = os.environ.get("PYTHON_EXE", "python3")
    # The kit's PCell library writes and deletes one fixed file in the
    # temporary folder, so each PCell step gets a folder of its own, and
    # two drawings can run at once.
    with tempfile.TemporaryDirectory(prefix="pcells-") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"),
                   PYTHONPYCACHEPREFIX=scratch, TMPDIR=scratch, TMP=scratch, TEMP=scratch)
        subprocess.run([python, str(ROOT / "layout/pcells.py"), str(request), str(out)], check=True, env=env)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}
    for name, cell in cells.items():
        cell.name = f"{prefix}_{name}"
    return cells


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


# ----------------------------------------------------------------------
# Row elements: a kit cell with terminals led up or down on Metal1
# ----------------------------------------------------------------------
class Element:
    def __init__(self, cell, body=None):
        self.cell = cell
        self.body = body
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        self.terminals = []   # (x, y, +1 up or -1 down, net)
        self.direct = []      # (x, y, riser offset, net) of DIRECT strips
        self.extra = []       # (layer, x0, y0, x1, y1) drawn beside the cell

    @property
    def left(self):
        return min([self.x0] + [shape[1] for shape in self.extra])

    @property
    def right(self):
        return max([self.x1] + [shape[3] for shape in self.extra])

    @property
    def bottom(self):
        return min([self.y0] + [shape[2] for shape in self.extra])

    @property
    def top_edge(self):
        return max([self.y1] + [shape[4] for shape in self.extra])


def mos(cells, kind, w, l, ng, up, down, gate, rise=False):
    """Even strips go up, odd strips and the gate go down. With rise, as
    for a switch on a clock, every strip goes up and the channel below
    holds the clocks alone. Strips on a DIRECT net go up whatever their
    place and are listed apart, with the side of their riser. The gate
    fingers are joined by a poly bar below the device, contacted at its
    left end."""
    element = Element(cells[mos_name(kind, w, l, ng)])
    strips = [b for b in boxes(element.cell, METAL[1]) if b[1] >= -0.01]
    fingers = [b for b in boxes(element.cell, GATPOLY)]
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise SystemExit(f"integrator: {element.cell.name} has {len(strips)} strips and {len(fingers)} fingers")
    for i, (x0, y0, x1, y1) in enumerate(strips):
        net = up if i % 2 == 0 else down
        if net in DIRECT:
            element.direct.append(((x0 + x1) / 2, y1, -JOG if i % 2 == 0 else JOG, net))
        elif rise or i % 2 == 0:
            element.terminals.append(((x0 + x1) / 2, y1, 1, net))
        else:
            element.terminals.append(((x0 + x1) / 2, y0, -1, net))

    bar_top = fingers[0][1] + 0.01
    bar_bottom = bar_top - 0.33
    element.extra += [(GATPOLY, -0.65, bar_bottom, fingers[-1][2], bar_top),
                      (CONT, -0.57, bar_bottom + 0.08, -0.41, bar_bottom + 0.24),
                      (METAL[1], -0.62, bar_bottom + 0.03, -0.36, bar_bottom + 0.29)]
    element.terminals.append((-0.49, bar_bottom + 0.03, -1, gate))
    return element


def ota_net(net, ports=OTA_PORTS):
    return ports.get(net, f"ota_{net}")


def tap(cells, kind, net):
    element = Element(cells[f"{kind}tap"])
    element.terminals.append((0.5, 0.97, 1, net))
    return element


def resistor(cells):
    element = Element(cells["rz"])
    strips = boxes(element.cell, METAL[1])
    low, high = strips[0], strips[-1]
    element.terminals += [((high[0] + high[2]) / 2, high[3], 1, ota_net(RESISTOR[3])), ((low[0] + low[2]) / 2, low[1], -1, ota_net(RESISTOR[4]))]
    return element


# ----------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------
class Stack:
    """Rows of devices, each between a channel of Metal2 tracks above and
    one below, and a field of Metal3 spines on the right that joins the
    tracks of each net."""

    def __init__(self, drawing, clocks=CLOCKS):
        self.drawing = drawing
        self.clocks = clocks
        self.y = 0.0
        self.tracks = []        # (net, y, x from)
        self.landings = []      # (net, x, y) where a DIRECT riser starts
        self.leftward = set()   # (net, y) of vss shields, to the left spine
        self.right = 0.0

    def row(self, elements, nwell=False, gap=1.2):
        d = self.drawing
        down = [t[3] for e in elements for t in e.terminals if t[2] < 0]
        up = [t[3] for e in elements for t in e.terminals if t[2] > 0]
        below = ordered(dict.fromkeys(down), self.clocks)
        above = ordered(dict.fromkeys(up), self.clocks)

        # place left to right, bottoms of the active areas on one line
        x, placed = 0.0, []
        for element in elements:
            # wells on different nets keep 1.8 um of substrate between them
            if nwell and placed and placed[-1][0].body != element.body:
                x += 2.6
            ox = x - element.left
            placed.append((element, ox))
            x = ox + element.right + gap
        bottom = min(e.bottom for e in elements)
        base = self.y + len(below) * TRACK + 1.0 - bottom
        top = max(e.top_edge for e in elements)
        slots_below = [(net, base + bottom - 0.6 - i * TRACK) for i, net in enumerate(below)]
        slots_above = [(net, base + top + 0.6 + i * TRACK) for i, net in enumerate(above)]
        ys_below, ys_above = {}, {}
        for slots, ys in ((slots_below, ys_below), (slots_above, ys_above)):
            for net, y in slots:
                ys.setdefault(net, y)

        # Shield tracks. An agnd shield is tied from the row's left end.
        # A vss shield beside clocks runs from the left vss spine to the
        # row's right end, past the whole length of the clock tracks.
        row_left = placed[0][1] + placed[0][0].left
        row_right = placed[-1][1] + placed[-1][0].right
        for slots, ys, lines in ((slots_below, ys_below, down), (slots_above, ys_above, up)):
            for net, y in slots:
                if net in lines and ys[net] == y:
                    continue
                if net == "vss" and any(n in self.clocks for n, _ in slots):
                    self.tracks.append((net, y, row_right))
                    self.leftward.add((net, y))
                else:
                    self.tracks.append((net, y, row_left))

        for element, ox in placed:
            self.drawing.top.add(gdstk.Reference(element.cell, (ox, base)))
            for layer, x0, y0, x1, y1 in element.extra:
                d.box(layer, ox + x0, base + y0, ox + x1, base + y1)
            for tx, ty, direction, net in element.terminals:
                target = (ys_above if direction > 0 else ys_below)[net]
                d.box(METAL[1], ox + tx - LINE_W / 2, base + ty - 0.1 * direction, ox + tx + LINE_W / 2, target + 0.2 * direction)
                d.square(VIA[1], ox + tx, target, VIA_SIDE[1])
                self.tracks.append((net, target, ox + tx))

        # wells, one for each run of one body net
        if nwell:
            runs = []
            for element, ox in placed:
                if runs and runs[-1][0] == element.body:
                    runs[-1][2] = ox + element.right
                else:
                    runs.append([element.body, ox + element.left, ox + element.right])
            for _, x0, x1 in runs:
                d.box(NWELL, x0 - 0.4, base + bottom - 0.2, x1 + 0.4, base + top + 0.2)

        # DIRECT strips rise past the channel above, then step aside on
        # Metal2 so that neighbouring risers keep their Metal3 spacing
        landing = base + top + 0.6 + len(above) * TRACK + 0.4
        for element, ox in placed:
            for tx, ty, jog, net in element.direct:
                y = landing + (0.8 if jog > 0 else 0.0)
                strip = ox + tx
                d.box(METAL[1], strip - LINE_W / 2, base + ty - 0.1, strip + LINE_W / 2, y + 0.2)
                d.via(1, strip, y)
                d.box(METAL[2], strip, y - 0.2, strip + jog, y + 0.2)
                d.via(2, strip + jog, y)
                self.landings.append((net, strip + jog, y))

        self.right = max(self.right, x)
        self.y = base + top + 0.6 + len(above) * TRACK + 1.5
        if any(element.direct for element, _ in placed):
            self.y = landing + 0.8 + 1.0
        return placed, base

    def spines(self, x0, extra):
        """Metal3 spines, one a net, reaching every track and every
        (net, y) in extra: the clocks' and a vss shield on the left of the
        rows, the rest in a field from x0. Returns the x of each net."""
        points = {}
        for net, y, _ in self.tracks:
            points.setdefault(net, []).append(y)
        for net, y in extra:
            points.setdefault(net, []).append(y)
        order = ["vss"] + ordered(sorted(set(points) - {"vss"} - set(self.clocks)), self.clocks)
        xs = {net: x0 + i * SPINE for i, net in enumerate(order)}
        shield = -LEFT_GAP
        left = [net for net in self.clocks if net in points]
        xs.update({net: shield - (i + 1) * SPINE for i, net in enumerate(left)})
        d = self.drawing
        for net, ys in points.items():
            d.box(METAL[3], xs[net] - SPINE_W / 2, min(ys) - 0.3, xs[net] + SPINE_W / 2, max(ys) + 0.3)
        shield_ys = [y for net in left for y in points[net]] + [y for _, y in self.leftward]
        # a cell with no clocks has no shield spine
        low, high = (min(shield_ys), max(shield_ys)) if shield_ys else (0.0, -1.0)
        if shield_ys:
            d.box(METAL[3], shield - SPINE_W / 2, low - 0.3, shield + SPINE_W / 2, high + 0.3)

        # Tracks run from their first terminal to their spine, a clock's
        # from its last terminal to its spine on the left. vss tracks that
        # pass the left spine join it.
        spans = {}
        for net, y, x in self.tracks:
            first, last = spans.get((net, y), (x, x))
            spans[(net, y)] = (min(first, x), max(last, x))
        for (net, y), (first, last) in spans.items():
            if net in self.clocks:
                d.box(METAL[2], xs[net] - 0.25, y - TRACK_W / 2, last + 0.25, y + TRACK_W / 2)
                d.square(VIA[2], xs[net], y, VIA_SIDE[2])
            elif (net, y) in self.leftward:
                d.box(METAL[2], shield - 0.25, y - TRACK_W / 2, last + 0.25, y + TRACK_W / 2)
                d.square(VIA[2], shield, y, VIA_SIDE[2])
            else:
                start = shield if net == "vss" and low <= y <= high else first
                d.box(METAL[2], start - 0.25, y - TRACK_W / 2, xs[net] + 0.25, y + TRACK_W / 2)
                d.square(VIA[2], xs[net], y, VIA_SIDE[2])
                if start == shield:
                    d.square(VIA[2], shield, y, VIA_SIDE[2])
        return xs


def with_ties(elements, kind, net, body=None):
    """Ties at both ends and at most TAP_EVERY apart."""
    out, run = [], TAP_EVERY
    for element in elements:
        width = element.right - element.left
        if run + width > TAP_EVERY:
            out.append(tap_for(kind, net, body))
            run = 0.0
        out.append(element)
        run += width + 1.2
    out.append(tap_for(kind, net, body))
    return out


def ordered(nets, clocks=CLOCKS):
    """Nets in track order: the summing-node family, agnd, the rest, and
    last the clocks between two vss shields. Magic couples two Metal2
    tracks up to 8 um apart across a row of devices, so the inner shield
    is drawn even when the clocks are alone in their channel."""
    nets = list(nets)
    present = [net for net in nets if net in clocks]
    if present:
        inner = ordered([net for net in nets if net not in clocks and net != "vss"], clocks)
        return inner + ["vss"] + present + ["vss"]
    family = [net for net in FAMILY if net in nets]
    rest = [net for net in nets if net not in FAMILY and net != "agnd"]
    noisy = [net for net in rest if net not in QUIET]
    middle = ["agnd"] if "agnd" in nets or (family and noisy) else []

    # the folding nodes go to the two ends of the rest, with an agnd
    # shield between them when nothing else is
    if all(net in rest for net in APART):
        between = [net for net in rest if net not in APART]
        if not between:
            between, middle = ["agnd"], []
        rest = [APART[0]] + between + [APART[1]]
    return family + middle + rest


def folded(elements):
    """Elements in rows of at most ROW_WIDTH."""
    parts, width = [[]], 0.0
    for element in elements:
        size = element.right - element.left + 1.2
        if parts[-1] and width + size > ROW_WIDTH:
            parts.append([])
            width = 0.0
        parts[-1].append(element)
        width += size
    return parts


CELLS = {}


def tap_for(kind, net, body):
    element = tap(CELLS, kind, net)
    element.body = body
    return element


# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------
def array_map(rows, columns):
    """Capacitor and top-plate net of every inner unit. The halves follow
    ORDER from the outer edge in, the right half mirroring the left, so
    every capacitor has its centroid on the centre line. Each column is
    filled from the top, so a DIRECT plate always leaves at the top edge,
    and spare places are dummies at its foot. C1a and C1b sit at the top
    of the left C2 column, next to their switches."""
    plates = {name: (top, bottom) for name, _, top, bottom in CAPACITORS}
    counts = {name: count for name, count, *_ in CAPACITORS}
    if columns != 2 * len(ORDER):
        raise SystemExit(f"integrator: ORDER fills {2 * len(ORDER)} columns, not {columns}")

    # units of each half; odd counts give the extra unit to the left
    left = {name: count - count // 2 for name, count in counts.items()}
    left.update(c1a=counts["c1a"], c1b=counts["c1b"])
    left["c2"] = rows - counts["c1a"] - counts["c1b"]
    halves = [left, {name: count - left[name] for name, count in counts.items()}]

    grid = [[None] * columns for _ in range(rows)]
    for side, share in enumerate(halves):
        share = dict(share)
        for place, name in enumerate(ORDER):
            units = []
            if name == "c2":
                first = share["c1a"] // 2
                units += ["c1a"] * first + ["c1b"] * share["c1b"] + ["c1a"] * (share["c1a"] - first)
                share["c1a"] = share["c1b"] = 0
            # columns left for this capacitor share its units evenly
            remaining = ORDER[place:].count(name)
            take = min(rows - len(units), -(-share[name] // remaining))
            units += [name] * take
            share[name] -= take
            spare = "sn" if name == "c2" else "agnd"
            column = [(unit, plates[unit][0]) for unit in units] + [("dummy", spare)] * (rows - len(units))
            c = place if side == 0 else columns - 1 - place
            for r in range(rows):
                grid[r][c] = column[r]
        if any(share.values()):
            raise SystemExit(f"integrator: {rows} rows leave {share} unplaced")
    return grid, plates


MAP_LETTERS = {"c2": "C", "c1a": "a", "c1b": "b", "cp": "P", "ca1": "1", "ca2": "2", "dummy": "."}


def array_text(grid):
    """The inner array, one letter a unit, with its ring of dummies."""
    ring = "." * (len(grid[0]) + 2)
    return "\n".join([ring] + ["." + "".join(MAP_LETTERS[name] for name, _ in row) + "." for row in grid] + [ring])


def draw_array(d, cells, x0, y0, rows, columns):
    """Draw the units with a ring of dummies. Returns the (net, y) points
    that the spines must reach and the x of their left end."""
    grid, plates = cells
    unit = CELLS["unit"]
    total_rows, total_columns = rows + 2, columns + 2
    centre = UNIT / 2
    spine_points = []

    def origin(r, c):
        return x0 + c * PITCH, y0 - r * PITCH

    # column nets at each end and the units of each column
    columns_out = []
    for c in range(total_columns):
        if c in (0, total_columns - 1):
            column = [("dummy", "vss")] * total_rows
        else:
            inner = [grid[r][c - 1] for r in range(rows)]
            foot = "agnd" if inner[-1][1] in DIRECT else inner[-1][1]
            column = [("dummy", inner[0][1])] + inner + [("dummy", foot)]
        columns_out.append(column)

    # Bottom plates join on a Metal3 line down their column, under plates
    # of their own net, which leaves at the bottom edge. Units of another
    # net (C1 in the C2 column) join on Metal2 tracks to the left edge.
    row_nets = {}
    for c, column in enumerate(columns_out):
        names = [name for name, _ in column if name != "dummy"]
        line_net = plates[max(sorted(set(names)), key=names.count)][1] if names else None
        line_top = None
        for r, (name, net) in enumerate(column):
            ox, oy = origin(r, c)
            d.top.add(gdstk.Reference(unit, (ox, oy)))
            d.square(VIA[6], ox + centre, oy + centre, VIA_SIDE[6])
            if name == "dummy":
                continue
            bottom = plates[name][1]
            if bottom == line_net:
                d.stack(ox + LINE_X, oy + centre, 3, 5)
                line_top = oy + centre if line_top is None else line_top
            else:
                row_nets.setdefault(r, {})
                row_nets[r].setdefault(bottom, []).append(ox + centre)
        if line_top is not None:
            ox = origin(0, c)[0]
            foot = origin(total_rows - 1, c)[1] - EXIT
            d.box(METAL[3], ox + LINE_X - 0.2, foot, ox + LINE_X + 0.2, line_top + 0.2)
            spine_points.append((line_net, -1, ox + LINE_X, foot))

        # Metal5 joins a column's dummies to its via stacks
        runs, start = [], None
        for r, (name, net) in enumerate(column + [("end", None)]):
            if name == "dummy" and start is None:
                start = r
            if name != "dummy" and start is not None:
                runs.append((start, r - 1))
                start = None
        ox = origin(0, c)[0]
        for first, last in runs:
            top = origin(first, c)[1] + UNIT + PLATE
            low = origin(last, c)[1] - PLATE
            if first == 0:
                top = origin(0, c)[1] + UNIT + EXIT + PAD_SIDE[5] / 2
            if last == total_rows - 1:
                low = origin(last, c)[1] - EXIT - PAD_SIDE[5] / 2
            d.box(METAL[5], ox - PLATE, low, ox + UNIT + PLATE, top)

        # Top-plate straps on TopMetal2, split where the net changes
        segments = []
        for r, (name, net) in enumerate(column):
            if segments and segments[-1][0] == net:
                segments[-1][2] = r
            else:
                segments.append([net, r, r])
        if len(segments) > 2:
            raise SystemExit(f"integrator: column {c} holds {len(segments)} top-plate nets")
        for net, first, last in segments:
            top = origin(first, c)[1] + centre + 1.0
            low = origin(last, c)[1] + centre - 1.0
            if first == 0:
                top = origin(0, c)[1] + UNIT + EXIT + 1.0
            if last == total_rows - 1:
                low = origin(last, c)[1] - EXIT - 1.0
            d.box(METAL[7], ox + centre - 1.0, low, ox + centre + 1.0, top)
        ends = [(segments[0][0], origin(0, c)[1] + UNIT + EXIT, +1), (segments[-1][0], origin(total_rows - 1, c)[1] - EXIT, -1)]
        # only DIRECT plates leave at the top; the other top stacks just
        # tie the end dummy's plates together
        for net, y, side in ends:
            d.stack(ox + centre, y, 3, 7)
            if side < 0 or net in DIRECT:
                spine_points.append((net, side, ox + centre, y))

    edge = x0 - PLATE - 1.2
    for r, nets in sorted(row_nets.items()):
        oy = origin(r, 0)[1]
        for i, net in enumerate(ordered(sorted(nets))):
            xs = nets[net]
            y = oy + 0.4 + i * ROW_TRACK
            for x in xs:
                d.stack(x, y, 2, 5)
            d.box(METAL[2], edge - 0.25, y - ROW_W / 2, max(xs) + 0.3, y + ROW_W / 2)
            d.stack(edge, y, 2, 4)
            spine_points.append((net, 0, edge, y))
    return spine_points


# ----------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------
def draw_ota(d, stack, ports=OTA_PORTS):
    """The OTA's rows, from the second stage up to the Miller capacitor,
    with its ports on the nets of ports."""
    def devices(group):
        out = []
        for name, kind, w, l, ng, up, down, gate in OTA[group]:
            up, down, gate = (ota_net(net, ports) for net in (up, down, gate))
            element = mos(CELLS, kind, w, l, ng, up, down, gate)
            element.body = ota_net(BODIES[group], ports)
            out.append(element)
        return out

    for group in ("second", "cascode_bias", "bleed", "mirror"):
        elements = devices(group) + ([resistor(CELLS)] if group == "second" else [])
        for part in folded(elements):
            stack.row(with_ties(part, "p", "vss"))
    stack.row(with_ties(devices("pair"), "n", ota_net("tail", ports), ota_net("tail", ports)), nwell=True)
    for group in ("cascode_p", "tail", "load"):
        for part in folded(devices(group)):
            stack.row(with_ties(part, "n", "vdd", "vdd"), nwell=True)

    # Miller capacitor, both plates led down into its channel
    miller = Element(CELLS["miller"])
    side = MILLER[1]
    # the plate is only 0.18 um inside this MIM, so its stack sits lower
    drop = EXIT + 0.6
    # the TopMetal2 strap runs on past the plate's TopVia2 by half a pad,
    # so that the whole via lies inside it with 0.55 um to spare (TV2.d)
    miller.extra += [(METAL[7], 2.0, -drop - 1.0, 4.0, side / 2 + PAD_SIDE[7] / 2),
                     (METAL[5], side - 3.0, -drop - 0.31, side - 2.0, 0.0)]
    miller.terminals += [(3.0, -drop, -1, ota_net(MILLER[2], ports)), (side - 2.5, -drop, -1, ota_net(MILLER[3], ports))]
    placed, base = stack.row([miller])
    ox = placed[0][1]
    d.square(VIA[6], ox + 3.0, base + side / 2, VIA_SIDE[6])
    d.stack(ox + 3.0, base - drop, 1, 7)
    d.stack(ox + side - 2.5, base - drop, 1, 5)


def bottom_bus(d, points, clocks=CLOCKS):
    """Metal4 bus lines below the array for the plates that leave it at its
    bottom edge, in the order that keeps the summing-node family apart,
    and the row tracks; returns the lines (net, y, right end, width) to be
    led to the spines. A shield line with no plate of its own still runs
    the array's width."""
    lines = []
    ends = [(net, x, y) for net, side, x, y in points if side < 0]
    bus_nets = ordered(sorted({net for net, *_ in ends}), clocks)
    edge = min(y for _, _, y in ends)
    bus_y = {net: edge - (1.6 + i * BUS) for i, net in enumerate(bus_nets)}
    for net, x, y in ends:
        d.box(METAL[3], x - 0.2, y, x + 0.2, bus_y[net] - 0.2)
        d.square(VIA[3], x, bus_y[net], VIA_SIDE[3])
    for net in bus_nets:
        right = max((x for n, x, _ in ends if n == net), default=max(x for _, x, _ in ends)) + 0.3
        lines.append((net, bus_y[net], right, BUS_W))
    return lines + [(net, y, x, ROW_W) for net, side, x, y in points if side == 0]


def spines_and_labels(d, stack, spine_x0, lines, ports):
    """Spine field right of the rows, the lines (net, y, right end, width)
    led to it on Metal4, and each port's label on its spine. Ports with
    nothing inside get a stub of spine for their label."""
    reached = [(net, y) for net, y, _, _ in lines]
    inside = {net for net, *_ in stack.tracks} | {net for net, _ in reached}
    reached += [(net, 1.0) for net in ports if net not in inside]
    xs = stack.spines(spine_x0, reached)
    for net, y, right, width in lines:
        d.box(METAL[4], xs[net] - 0.25, y - width / 2, right, y + width / 2)
        d.square(VIA[3], xs[net], y, VIA_SIDE[3])
    for net in ports:
        ys = [y for n, y in reached if n == net] + [y for n, y, _ in stack.tracks if n == net]
        d.label(3, xs[net], min(ys), net)


def write_cell(top, out):
    """Write the cell and its kit cells to one GDS and print its size."""
    library = gdstk.Library("bakquad", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x_low, y_low), (x_high, y_high) = top.bounding_box()
    print(f"{out.name}: {x_high - x_low:.1f} x {y_high - y_low:.1f} um")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the integrator cell.")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "build/layout/integrator.gds")
    parser.add_argument("--rows", type=int, default=23)
    parser.add_argument("--columns", type=int, default=20)
    parser.add_argument("--map", action="store_true", help="print the array map and stop")
    args = parser.parse_args()

    if args.map:
        print(array_text(array_map(args.rows, args.columns)[0]))
        return

    CELLS.update(kit_cells(args.out.parent / "pcells"))
    top = gdstk.Cell("integrator")
    d = Drawing(top)
    stack = Stack(d)

    # input-branch transmission gates: one nmos row and one pmos row
    nmos = [mos(CELLS, "n", w, l, 1, a, b, on, rise=True) for _, a, b, on, _, w, l in GATES]
    pmos = [mos(CELLS, "p", 2 * w, l, 1, a, b, onb, rise=True) for _, a, b, _, onb, w, l in GATES]
    for element in pmos:
        element.body = "vdd"
    stack.row(with_ties(nmos, "p", "vss"))
    stack.row(with_ties(pmos, "n", "vdd", "vdd"), nwell=True)

    draw_ota(d, stack)

    # Offset-exchange switches on top, b's switches at the right end
    # nearest C1
    exchange = [mos(CELLS, "n", w, l, 1, a, b, on, rise=True) for _, a, b, on, w, l in NSWITCHES]
    stack.row(with_ties(exchange, "p", "vss"), gap=2.0)

    # capacitor array to the right of the spines, its top edge level with
    # the top row
    rows, columns = args.rows, args.columns
    cells = array_map(rows, columns)
    spine_x0 = stack.right + 2.0
    nets = sorted({net for net, *_ in stack.tracks} | set(PORTS) | {c[3] for c in CAPACITORS} | {"vss", "sn"})
    nets = [net for net in nets if net not in CLOCKS]
    array_x0 = spine_x0 + len(nets) * SPINE + 4.0 + PLATE
    array_y0 = stack.y - UNIT - EXIT - 1.0
    points = draw_array(d, cells, array_x0, array_y0, rows, columns)

    # DIRECT plates: Metal3 risers from the column tops and the switch
    # strips up to one Metal4 line a net
    rising = [(net, x, y) for net, side, x, y in points if side > 0] + stack.landings
    base_y = max(y for _, _, y in rising) + 2.0
    line_y = {net: base_y + i * DIRECT_GAP for i, net in enumerate(DIRECT)}
    for net, x, y in rising:
        d.box(METAL[3], x - 0.2, y, x + 0.2, line_y[net] + 0.2)
        d.square(VIA[3], x, line_y[net], VIA_SIDE[3])
    for net in DIRECT:
        xs = [x for n, x, _ in rising if n == net]
        if len(xs) < 2:
            raise SystemExit(f"integrator: DIRECT net {net} reaches {len(xs)} points")
        d.box(METAL[4], min(xs) - 0.3, line_y[net] - BUS_W / 2, max(xs) + 0.3, line_y[net] + BUS_W / 2)

    # bottom edge bus and row tracks to the spines
    lines = bottom_bus(d, points)
    spines_and_labels(d, stack, spine_x0, lines, PORTS)
    write_cell(top, args.out)


if __name__ == "__main__":
    main()
