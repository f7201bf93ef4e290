# ----------------------------------------------------------------------
# openloop.py   undamped integrator alone, open loop
# ----------------------------------------------------------------------
"""The undamped integrator with its clock generator and bias, both inputs
at agnd and the damped integrator's phase-2 branch as the load on v1. With
the loop open, the charge left on sn each clock period shows as a drift of
v1 at the falling edges of phi2, of C2 per volt."""

import re
import resource
from pathlib import Path

import numpy as np

from bakquad import capacitors, deck, measure

CYCLES = 24
SETTLE = 6

DECK = """\
* undamped integrator, open loop
.include "{header}"
.include "{netlist}"

* supply, analog ground and OTA1 reference through 100 ohm
vdd    vdd      0      {{vdd}}
vag    agsrc    0      {agnd}
rag    agsrc    agnd   100
vref   refsrc   0      {ref:.6g}
rref   refsrc   ref    100

* filter clock through 50 ohm with 1 ns edges, bias mode through 50 ohm
vck    cksrc    0      pulse(0 {{vdd}} {delay:.6e} 1n 1n {width:.6e} {period:.6e})
rck    cksrc    ck     50
vfull  fullsrc  0      {{{full}*vdd}}
vfullb fullbsrc 0      {{{fullb}*vdd}}
rfull  fullsrc  full   50
rfullb fullbsrc fullb  50

xbias  vbp vbn vdd 0 bias
xgen   ck p1 p1b p1e p1eb p2 p2b p2e p2eb phi2 vdd 0 clkgen
xcphi  phi2 0 cap_cmim w=11.5u l=11.5u
xint   agnd agnd v1 agnd ref vbp vbn full fullb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integrator

* phase-2 branch of the damped integrator (Cb, 8 units) as the load on v1
xsload v1 ld p2 p2b vdd 0 tgate w=4u l=0.5u
{load}

* The clock generator has no operating point at ss and -20 C without a
* first guess; this is its state while ck is low.
.nodeset v(p1)=0 v(p1e)=0 v(p2)={{vdd}} v(p2e)={{vdd}} v(phi2)={{vdd}}
.ic v(v1)={agnd} v(xint.sn)={ref:.6g} v(xint.q)={agnd} v(xint.o1)={agnd} v(xint.o2)={agnd} v(xint.b)={agnd}
.option method=gear reltol=1e-4
.tran {step:.4e} {stop:.6e} 0 2n
.control
save v(v1) v(phi2)
run
rusage tranpoints
wrdata wave.txt v(v1) v(phi2)
.endc
.end
"""


def text(header, netlist, speed, ref=deck.AGND, cycles=CYCLES):
    """Deck of the open-loop integrator at a speed."""
    period = 1 / deck.filter_clock(speed)
    load = "\n".join(f"xcb{i}   ld agnd cap_cmim w=5.77u l=5.77u" for i in range(capacitors.COUNTS["Cb"]))
    return DECK.format(header=header, netlist=netlist, agnd=deck.AGND, ref=ref, full=int(speed), fullb=1 - int(speed),
                       delay=period / 4, width=period / 2 - 1e-9, period=period, step=period / 50,
                       stop=(cycles + 0.75) * period, load=load)


def drift(work, speed, vdd, ref=deck.AGND, cycles=CYCLES, settle=SETTLE):
    """Mean change of v1 per clock period at the falling edges of phi2,
    with the run's CPU seconds and accepted points."""
    work = Path(work)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.ngspice(text(*deck.signoff_files(), speed, ref, cycles), work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise deck.RunError(f"no time point count in {work}/ngspice.log")
    t, (v1, phi2) = deck.read_wrdata(work / "wave.txt", 2)
    edges = measure.crossings(t, phi2, vdd / 2, falling=True)[settle:]
    if edges.size < cycles - settle - 1:
        raise deck.RunError(f"{edges.size} phase-2 edges after settling, {cycles - settle - 1} expected")
    samples = measure.sample(t, v1, edges)
    slope = float(np.polyfit(np.arange(samples.size), samples, 1)[0])
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return slope, seconds, int(points[1])


def charge(slope):
    """Charge returned to sn per period (C) for a drift of v1 per period.
    The whole loop cancels it through C1b, so q / C1b is the filter's output offset."""
    return slope * capacitors.farads("C2")
