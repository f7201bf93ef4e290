# ----------------------------------------------------------------------
# pcells.py   kit device PCells written out as static cells
# ----------------------------------------------------------------------
# Runs in the kit's KLayout Python ($PYTHON_EXE). Reads a JSON list of
# [cell name, PCell name, {parameter: value}] and writes one GDS.
import json
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request, out):
    layout = pya.Layout()
    layout.dbu = 0.001
    wanted = json.loads(open(request).read())

    # one PCell at a time, each flattened into a plain cell of its own name
    for name, pcell, params in wanted:
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"pcells: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            raise SystemExit(f"pcells: {pcell} {params} drew nothing")

    keep = [layout.cell(name).cell_index() for name, _, _ in wanted]
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in keep]:
        layout.delete_cell(index)
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
