#!/usr/bin/env python3
# ----------------------------------------------------------------------
# integrator_stability.py   phase margin of OTA1 in the extracted integrator
# ----------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from bakquad import bench, deck, extracted, loop, measure  # noqa: E402
from stability_deck import CONTROL, HEADER, LOADS, LOOP, STATES  # noqa: E402

PHASES = ["p1", "p1e", "p2", "p2e"]

# The bias is not drawn in this cell, so its schematic is included here.
BIAS = ROOT / "circuits/bias.sp"


speed, _, folder = bench.environment()
header, netlist = deck.signoff_files()
start = deck.child_cpu()

# OTA1's output devices onto x, the rest of the integrator on out
try:
    text, moved = extracted.break_output(Path(netlist).read_text(), "integrator", "out", "ota_out", "sum_tap", "sn")
except (OSError, extracted.NetlistError) as error:
    raise deck.RunError(f"integrator_stability: {error}") from None
opened = folder / "integrator_open.sp"
opened.write_text(text)
bench.report(moved_transistors=moved["mos"], moved_wiring_caps=moved["wire"])

margins = []
phase_nets = " ".join(f"{name} {name}b" for name in PHASES)
for state, levels in STATES.items():
    name = f"integrator_{state}"
    phases = "".join(f"v{net} {net} 0 {{{level}*vdd}}\nv{net}b {net}b 0 {{{1 - level}*vdd}}\n" for net, level in zip(PHASES, levels))
    ports = f"vin agnd y agnd agnd vbp vbn full fullb {phase_nets} vdd 0 x s"
    load = "".join(LOADS["integrator"].get(key, "") for key in ("all", state))
    text = HEADER.format(name=name, sources="the extracted integrator")
    text = text.replace(".include \"{netlist}\"", f".include \"{opened}\"\n.include \"{BIAS}\"")
    text += LOOP.format(name=name, phases=phases, nets=ports, cell="integrator", load=load) + CONTROL
    for key, value in (("header", header), ("speed", str(speed))):
        text = text.replace("{" + key + "}", value)

    margin, crossing, gain_1k, offset, _ = loop.margin(text, folder / name, name)
    margins.append(margin)
    bench.report(**{f"{state}_loop_1k_db": gain_1k, f"{state}_crossover_mhz": crossing / 1e6, f"{state}_offset_mv": offset * 1e3})
    bench.report(pm_deg=margin)

bench.report(pm_worst_deg=measure.worst(margins), cpu_s=deck.child_cpu() - start)
