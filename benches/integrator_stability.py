#!/usr/bin/env python3
# ----------------------------------------------------------------------
# integrator_stability.py   phase margin of OTA1 in the extracted integrator
# ----------------------------------------------------------------------
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from bakquad import bench, deck, extracted, measure  # noqa: E402
from stability_deck import CONTROL, HEADER, LOADS, LOOP, STATES  # noqa: E402

MAX_OFFSET_V = 0.02
MIN_LOW_GAIN_DB = 60.0
PHASES = ["p1", "p1e", "p2", "p2e"]

# The bias is not drawn in this cell, so its schematic is included here.
BIAS = ROOT / "circuits/bias.sp"


def injection(path):
    """Frequencies and complex v(x), v(y) and the probe current from x to y."""
    if not path.exists():
        raise deck.RunError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 9 or data.shape[0] < 3:
        raise deck.RunError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, not 9 and 3 or more")
    vx, vy, current = (data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(3))
    return data[:, 0], (vx, vy, -current)


speed, _, folder = bench.environment()
header, netlist = deck.signoff_files()
before = resource.getrusage(resource.RUSAGE_CHILDREN)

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

    work = folder / name
    log = deck.ngspice(text, work)
    offset = re.search(r"output_offset_v = (\S+)", log)
    if not offset:
        raise deck.RunError(f"{name}: no operating point was printed; see {work}/ngspice.log")

    # the loop is only measured about an operating point that holds out at agnd
    if abs(float(offset[1])) > MAX_OFFSET_V:
        raise deck.RunError(f"{name}: the OTA output sits {float(offset[1]) * 1e3:.1f} mV from agnd at the operating point")
    freq, first = injection(work / "first")
    _, second = injection(work / "second")
    loop = measure.tian_loop_gain(first, second)
    gain_1k = 20 * np.log10(float(np.interp(1e3, freq, np.abs(loop))))
    if not np.isfinite(gain_1k) or gain_1k < MIN_LOW_GAIN_DB:
        raise deck.RunError(f"{name}: loop gain at 1 kHz is {gain_1k:.1f} dB, under the {MIN_LOW_GAIN_DB:.0f} dB of a defined operating point")
    margin, crossing = measure.phase_margin(freq, loop)
    margins.append(margin)
    bench.report(**{f"{state}_loop_1k_db": gain_1k, f"{state}_crossover_mhz": crossing / 1e6, f"{state}_offset_mv": float(offset[1]) * 1e3})
    bench.report(pm_deg=margin)

after = resource.getrusage(resource.RUSAGE_CHILDREN)
bench.report(pm_worst_deg=measure.worst(margins), cpu_s=(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
