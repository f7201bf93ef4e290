#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rules.py   LU.b, wide-metal spacing and whole vias on a drawn GDS
# ----------------------------------------------------------------------
"""Measures some of the kit's rules on a drawn cell, beside the kit's own
DRC deck: the 20 um reach of every N+ area outside NWell to a substrate
tie (LU.b), the space beside wide lines on Metal1 to Metal5 and
TopMetal2, and that each via of a metal-enclosure rule lies wholly
inside its metal. Layer numbers are read from the kit's layer table."""

import argparse
import math
import os
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("rules: the klayout Python module is not installed, so no rule was measured")

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------
LATCHUP_REACH_UM = 20.0
CIRCLE_SIDES     = 256


@dataclass(frozen=True)
class WideSpace:
    name: str
    layer: str
    width_um: float   # line wider than this
    run_um: float     # parallel run longer than this
    space_um: float   # space below this is a violation


WIDE_SPACE_RULES = [
    WideSpace("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    WideSpace("M1.f",   "Metal1",   10.0,  10.0, 0.60),
    WideSpace("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    WideSpace("M2.f",   "Metal2",   10.0,  10.0, 0.60),
    WideSpace("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    WideSpace("M3.f",   "Metal3",   10.0,  10.0, 0.60),
    WideSpace("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    WideSpace("M4.f",   "Metal4",   10.0,  10.0, 0.60),
    WideSpace("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    WideSpace("M5.f",   "Metal5",   10.0,  10.0, 0.60),
    WideSpace("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]


@dataclass(frozen=True)
class WholeVia:
    name: str
    via: str
    metal: str        # the whole via must lie inside it


# The kit's metal-enclosure rules of the vias. The kit's deck measures each
# as an enclosure of the via's edges by the metal's, so a via that stands
# partly outside the metal is not flagged there; this part is checked here.
WHOLE_VIA_RULES = [
    WholeVia("V1.c",  "Via1",    "Metal1"),
    WholeVia("V2.c",  "Via2",    "Metal2"),
    WholeVia("V3.c",  "Via3",    "Metal3"),
    WholeVia("V4.c",  "Via4",    "Metal4"),
    WholeVia("TV1.c", "TopVia1", "Metal5"),
    WholeVia("TV1.d", "TopVia1", "TopMetal1"),
    WholeVia("TV2.c", "TopVia2", "TopMetal1"),
    WholeVia("TV2.d", "TopVia2", "TopMetal2"),
]

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
               "PWell.block", "Metal1.drawing", "Metal2.drawing",
               "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
               "TopMetal1.drawing", "TopMetal2.drawing", "Via1.drawing",
               "Via2.drawing", "Via3.drawing", "Via4.drawing",
               "TopVia1.drawing", "TopVia2.drawing"]

SHOWN_PLACES = 10


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------
def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be read")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_kit_layers(path):
    """Layer and datatype of each name in LAYER_NAMES, from a KLayout .lyp."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the kit's layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name in LAYER_NAMES and source and name not in table:
            layer, datatype = source.split("@")[0].split("/")
            table[name] = (int(layer), int(datatype))

    missing = [name for name in LAYER_NAMES if name not in table]
    if missing:
        raise RuleError(f"the kit's layer table {path} has no {', '.join(missing)}")
    return table


# ----------------------------------------------------------------------
# Reading the cell
# ----------------------------------------------------------------------
def read_cell(gds, top):
    if not Path(gds).is_file():
        raise RuleError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: can't be read as GDS ({error})")
    if not layout.has_cell(top):
        names = sorted(cell.name for cell in layout.top_cells())
        raise RuleError(f"{gds}: no cell {top} (top cells: {', '.join(names) or 'none'})")
    return layout, layout.cell(top)


def flat_region(layout, cell, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    region = db.Region()
    if index is not None:
        region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def microns(layout, value):
    return int(round(value / layout.dbu))


def describe_box(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f})")


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------
def circle(radius):
    """Polygon inscribed in a circle, so a grown tie never reaches past the radius."""
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES))),
                       int(math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def check_latchup(layout, cell, layers):
    activ = flat_region(layout, cell, layers["Activ.drawing"])
    psd = flat_region(layout, cell, layers["pSD.drawing"])
    nsd_block = flat_region(layout, cell, layers["nSD.block"])
    nwell = flat_region(layout, cell, layers["NWell.drawing"])
    pwell_block = flat_region(layout, cell, layers["PWell.block"])

    # N+ and ties in the substrate, as the kit derives them
    margin = microns(layout, 1.0)
    substrate = db.Region(cell.bbox().enlarged(margin, margin)) - nwell - pwell_block
    n_plus = (activ - (psd + nsd_block)) & substrate
    ties = (activ & psd) & substrate

    result = {"name": "LU.b", "places": []}
    if n_plus.is_empty():
        result["nothing"] = "no N+ active outside NWell"
        return result

    reach = ties.minkowski_sum(circle(microns(layout, LATCHUP_REACH_UM))) if not ties.is_empty() else db.Region()
    beyond = (n_plus - reach).merged()

    area = sum(polygon.area() for polygon in n_plus.each()) * layout.dbu ** 2
    result["summary"] = (f"N+ outside NWell {area:.1f} um2 in {n_plus.count()} pieces, "
                         f"{ties.count()} substrate ties, reach {LATCHUP_REACH_UM:g} um")
    for polygon in beyond.each():
        result["places"].append(f"{polygon.area() * layout.dbu ** 2:.3f} um2 beyond reach at "
                                + describe_box(layout, polygon.bbox()))
    return result


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------
def check_wide_space(layout, cell, layers, rule):
    metal = flat_region(layout, cell, layers[f"{rule.layer}.drawing"])
    result = {"name": rule.name, "places": []}
    if metal.is_empty():
        result["nothing"] = f"no {rule.layer} drawn"
        return result

    # an opening by half the width keeps only the parts wider than it
    half = microns(layout, rule.width_um / 2)
    wide = metal.sized(-half).sized(half) & metal
    describe = (f"{rule.layer} wider than {rule.width_um:g} um, run over {rule.run_um:g} um, "
                f"space {rule.space_um:g} um")
    if wide.is_empty():
        result["summary"] = describe + ": no line that wide"
        return result

    # Shielding is off because the wide part lies on its own line's edges, and
    # with it on, two wide lines side by side shield each other from the check.
    pairs = metal.separation_check(wide, microns(layout, rule.space_um), False,
                                   db.Region.Euclidian, None,
                                   microns(layout, rule.run_um) + 1, None, False)
    markers = pairs.polygons().merged()
    result["summary"] = describe
    for marker in markers.each():
        closest = min(pair.distance() for pair in pairs.interacting(db.Region(marker)).each())
        result["places"].append(f"{closest * layout.dbu:.3f} um at "
                                + describe_box(layout, marker.bbox()))
    return result


# ----------------------------------------------------------------------
# Whole vias
# ----------------------------------------------------------------------
def check_whole_via(layout, cell, layers, rule):
    vias = flat_region(layout, cell, layers[f"{rule.via}.drawing"])
    result = {"name": rule.name, "places": []}
    if vias.is_empty():
        result["nothing"] = f"no {rule.via} drawn"
        return result

    metal = flat_region(layout, cell, layers[f"{rule.metal}.drawing"])
    outside = (vias - metal).merged()
    result["summary"] = f"{rule.via} wholly inside {rule.metal}, {vias.count()} vias"
    for piece in outside.each():
        result["places"].append(f"{piece.area() * layout.dbu ** 2:.3f} um2 outside {rule.metal} at "
                                + describe_box(layout, piece.bbox()))
    return result


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def run(gds, top):
    layers = read_kit_layers(kit_layer_file())
    layout, cell = read_cell(gds, top)

    results = [check_latchup(layout, cell, layers)]
    results += [check_wide_space(layout, cell, layers, rule) for rule in WIDE_SPACE_RULES]
    results += [check_whole_via(layout, cell, layers, rule) for rule in WHOLE_VIA_RULES]
    return results


def report(results, out=sys.stdout):
    violations = 0
    checked = 0
    for result in results:
        if "nothing" in result:
            print(f"{result['name']:<7} nothing to check: {result['nothing']}", file=out)
            continue
        checked += 1
        count = len(result["places"])
        violations += count
        print(f"{result['name']:<7} violations = {count:<4} {result['summary']}", file=out)
        for place in result["places"][:SHOWN_PLACES]:
            print(f"{'':<9}{place}", file=out)
        if count > SHOWN_PLACES:
            print(f"{'':<9}and {count - SHOWN_PLACES} more", file=out)
    return checked, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top", help="name of the cell to check")
    args = parser.parse_args(argv)

    try:
        results = run(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rules: FAIL, the script stopped before measuring", file=sys.stderr)
        return 2

    print(f"rules on {args.gds}, cell {args.top}")
    checked, violations = report(results)
    if checked == 0:
        print("rules: FAIL, the cell holds none of the layers that these rules measure")
        return 2
    print(f"rules: {'FAIL' if violations else 'PASS'}, {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
