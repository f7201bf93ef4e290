#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bias_startup.py   start-up of the drawn bias after supply ramps
# ----------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]
from bakquad import bench, deck  # noqa: E402

# The supply ramps and the band test are those of the whole filter's
# start-up deck. Only the bias is a cell of this configuration, so the
# OTAs that load it come from their schematic here.
STARTUP = ROOT / "benches/startup.sp"
OTA = ROOT / "circuits/ota.sp"
BAND = 0.05


def edit(text, pattern, new, flags=re.M | re.S):
    text, count = re.subn(pattern, lambda _: new, text, flags=flags)
    if count != 1:
        raise deck.RunError(f"bias_startup: {STARTUP.name} no longer holds '{pattern}'")
    return text


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
speed, _, folder = bench.environment()
header, netlist = deck.signoff_files()
corner = os.environ.get("SIGNOFF_CORNER", "")
if corner not in bench.BIAS_DESIGN_A:
    raise deck.RunError(f"bias_startup: no design bias current for corner {corner!r}")
design = bench.BIAS_DESIGN_A[corner]

# The band is taken about the corner's design current, not about a second
# bias in the same deck, which a drawing fault would move as well.
text = STARTUP.read_text().split("\n", 1)[1]
text = edit(text, r"^\.param speed = .*?$", f".param speed = {speed}")
text = edit(text, r"^\* -+\n\* Reference:.*?^\.nodeset [^\n]*\n", "")
text = edit(text, r"^  let ides = [^\n]*$", f"  let ides = {design:.6e}")
text = edit(text, r" v\(xbref\.nr\)", "")
text = edit(text, r"abs\(ib/ides - 1\) gt 0\.05", f"abs(ib/ides - 1) gt {BAND}")
lines = ["bias_startup: drawn bias start-up after four supply ramps",
         f'.include "{header}"', f'.include "{netlist}"', f'.include "{OTA}"', text]

# ----------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------
start = deck.child_cpu()
log = deck.ngspice("\n".join(lines), folder / "startup")
cases = re.findall(r"(?m)^case (\d): ramp \S+ pause \S+ final (\S+) uA, start (\S+) us$", log)
if len(cases) != 4:
    raise deck.RunError(f"bias_startup: {len(cases)} of the 4 ramps reported; see {folder}/startup/ngspice.log")
for number, final, time in cases:
    bench.report(**{f"ramp{number}_start_us": float(time), f"ramp{number}_final_ua": float(final)})
bench.report(t_start_us=max(float(time) for *_, time in cases), ibias_ua=float(cases[-1][1]),
             design_ua=design * 1e6, cpu_s=deck.child_cpu() - start)
