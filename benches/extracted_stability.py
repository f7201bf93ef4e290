#!/usr/bin/env python3
# ----------------------------------------------------------------------
# extracted_stability.py   OTA phase margin in a drawn, extracted integrator
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from bakquad import bench, deck, extracted, loop, measure  # noqa: E402
from stability_deck import CONTROL, HEADER, LOADS, LOOP, STATES  # noqa: E402

PHASES = ["p1", "p1e", "p2", "p2e"]

# Drawn cells: the loop's ports in the deck, and the nets beside out that
# belong to the feedback network and stay on out when the loop is broken.
# Ce's switch to out (ae) is part of the damped integrator's network. The
# damped integrator derives p2d and p2db from p2e inside the cell, so the
# held phases reach them through it.
CELLS = {
    "integrator": {"ports": "vin agnd y agnd agnd vbp vbn full fullb {phases} vdd 0 x s", "network": (),
                   "about": "the extracted integrator"},
    "damped":     {"ports": "vin agnd y agnd vbp vbn full fullb {phases} vdd 0 x s", "network": ("ae",),
                   "about": "the extracted damped integrator"},
}

# The bias is not drawn in these cells' configurations, so its schematic
# is included here with its wire estimates.
BIAS = [ROOT / "circuits/bias.sp", ROOT / "circuits/bias_wired.sp"]

parser = argparse.ArgumentParser(description="Phase margin of a drawn integrator's OTA, extracted")
parser.add_argument("cell", choices=sorted(CELLS))
cell = parser.parse_args().cell
spec = CELLS[cell]

speed, _, folder = bench.environment()
header, netlist = deck.signoff_files()
start = deck.child_cpu()

# the OTA's output devices onto x, the rest of the cell on out
try:
    text, moved = extracted.break_output(Path(netlist).read_text(), cell, "out", "ota_out", "sum_tap", "sn",
                                         network=spec["network"])
except (OSError, extracted.NetlistError) as error:
    raise deck.RunError(f"extracted_stability: {error}") from None
opened = folder / f"{cell}_open.sp"
opened.write_text(text)
bench.report(moved_transistors=moved["mos"], moved_wiring_caps=moved["wire"])

margins = []
phase_nets = " ".join(f"{name} {name}b" for name in PHASES)
includes = "".join(f'\n.include "{path}"' for path in BIAS)
for state, levels in STATES.items():
    name = f"{cell}_{state}"
    phases = "".join(f"v{net} {net} 0 {{{level}*vdd}}\nv{net}b {net}b 0 {{{1 - level}*vdd}}\n" for net, level in zip(PHASES, levels))
    load = "".join(LOADS[cell].get(key, "") for key in ("all", state))
    text = HEADER.format(name=name, sources=spec["about"]).replace(".include \"{netlist}\"", f".include \"{opened}\"{includes}")
    text = text.replace(" bias\n", " bias_wired\n", 1)
    if "bias_wired" not in text:
        raise deck.RunError("extracted_stability: the bench's bias instance was not found")
    text += LOOP.format(name=name, phases=phases, nets=spec["ports"].format(phases=phase_nets), cell=cell,
                        load=load) + CONTROL
    for key, value in (("header", header), ("speed", str(speed))):
        text = text.replace("{" + key + "}", value)

    margin, crossing, gain_1k, offset, _ = loop.margin(text, folder / name, name)
    margins.append(margin)
    bench.report(**{f"{state}_loop_1k_db": gain_1k, f"{state}_crossover_mhz": crossing / 1e6, f"{state}_offset_mv": offset * 1e3})
    bench.report(pm_deg=margin)

bench.report(pm_worst_deg=measure.worst(margins), cpu_s=deck.child_cpu() - start)
