#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stability.py   phase margin of each OTA loop with the phases held
# ----------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, loop, measure  # noqa: E402

DECKS = Path("build/benches/stability")
LOOPS = ["integrator_phase1", "integrator_phase2", "integrator_gap", "damped_phase1", "damped_phase2", "damped_gap"]

speed, _, folder = bench.environment()
start = deck.child_cpu()
margins = []
for name in LOOPS:
    work = folder / name
    header, netlist = deck.signoff_files()
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in (("header", header), ("netlist", netlist), ("speed", str(speed))):
        text = text.replace("{" + key + "}", value)
    margin, crossing, gain_1k, offset, log = loop.margin(text, work, name)
    margins.append(margin)
    bench.report(**{f"{name}_loop_1k_db": gain_1k, f"{name}_crossover_mhz": crossing / 1e6, f"{name}_offset_mv": offset * 1e3,
                    f"{name}_op_fallback": float("Transient op" in log)})
    bench.report(pm_deg=margin)
bench.report(pm_worst_deg=measure.worst(margins), cpu_s=deck.child_cpu() - start)
