#!/usr/bin/env python3
# ----------------------------------------------------------------------
# balance.py   CA sweep against a forced OTA1 offset
# ----------------------------------------------------------------------
"""The undamped integrator runs open loop with both inputs at agnd and a
known offset forced at OTA1's reference input. The drift of its output
per cycle, taken between +X0 and -X0 so that charge injection drops out,
gives the filter's output offset per volt of OTA1 offset at each CA."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import balance, bench, capacitors, deck, measure  # noqa: E402

FORCED_V = 5e-3
UNITS = (112, 120, 127, 134, 142)
CYCLES = 24
SETTLE = 6
DRAWN = 128

# Estimated strays (F): wire estimates of the cell plus the junctions of
# the switches on each plate
STRAYS = {"cs": 7e-15, "cq": 36e-15, "co1": 36e-15, "co2": 36e-15}

DECK = """\
* integrator charge balance
.include "{header}"
.include "{netlist}"
vdd    vdd    0      {{vdd}}
vag    agsrc  0      0.35
rag    agsrc  agnd   100
vref   refsrc 0      {ref}
rref   refsrc ref    100
vck    cksrc  0      pulse(0 {{vdd}} 0 1n 1n {width:.6e} {period:.6e})
rck    cksrc  ck     50
vfull  fullsrc  0    {{vdd}}
vfullb fullbsrc 0    0
rfull  fullsrc  full   50
rfullb fullbsrc fullb  50
xbias  vbp vbn vdd 0 bias
xgen   ck p1 p1b p1e p1eb p2 p2b p2e p2eb phi2 vdd 0 clkgen
xcphi  phi2 0 cap_cmim w=11.5u l=11.5u
xint   agnd agnd v1 agnd ref vbp vbn full fullb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integrator ca={units}
* phase-2 sampling branch of the damped integrator as v1's load
xsload v1 ld p2 p2b vdd 0 tgate w=4u l=0.5u
xcload ld agnd cap_cmim w=5.77u l=5.77u m=8
.ic v(v1)=0.35 v(xint.sn)={ref} v(xint.q)=0.35 v(xint.o1)=0.35 v(xint.o2)=0.35 v(xint.b)=0.35
.option method=gear reltol=1e-4
.tran {step:.4e} {stop:.6e} 0 2n
.control
save v(v1) v(phi2)
run
wrdata wave.txt v(v1) v(phi2)
.endc
.end
"""


def drift(units, ref, vdd, folder):
    """Mean change of v1 per cycle, at phase-2 ends."""
    period = 1 / deck.MASTER_HZ
    work = folder / f"ca{units}_{'plus' if ref > 0.35 else 'minus'}"
    header, netlist = deck.signoff_files()
    deck.ngspice(DECK.format(header=header, netlist=netlist, ref=ref, units=units, width=period / 2 - 1e-9,
                             period=period, step=period / 50, stop=(CYCLES + 0.5) * period), work)
    t, (v1, phi2) = deck.read_wrdata(work / "wave.txt", 2)
    edges = measure.crossings(t, phi2, vdd / 2, falling=True)[SETTLE:]
    samples = measure.sample(t, v1, edges)
    return np.polyfit(np.arange(samples.size), samples, 1)[0]


vdd, folder = float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"])
unit = capacitors.UNIT_F
gains = []
for units in UNITS:
    per_volt = (drift(units, 0.35 + FORCED_V, vdd, folder) - drift(units, 0.35 - FORCED_V, vdd, folder)) / (2 * FORCED_V)
    gain = per_volt * capacitors.COUNTS["C2"] / capacitors.COUNTS["C1b"]
    gains.append(gain)
    print(f"offset_gain_ca{units} = {gain:.5f}")

# null by linear interpolation between the two units that bracket it
gains = np.array(gains)
signs = np.nonzero(np.diff(np.sign(gains)))[0]
if signs.size != 1:
    raise deck.RunError("the output offset per volt of OTA1 offset does not change sign once over the sweep")
i = signs[0]
null = UNITS[i] + (UNITS[i + 1] - UNITS[i]) * gains[i] / (gains[i] - gains[i + 1])
plates = balance.Plates(c1=4 * unit, c2=39 * unit, cp=129 * unit, **STRAYS)
derived = balance.balanced_ca(plates) / unit
bench.report(ca_null_units=null, ca_derived_units=derived, ca_null_error_pct=(null / derived - 1) * 100,
             offset_gain_drawn=float(np.interp(DRAWN, UNITS, gains)))
