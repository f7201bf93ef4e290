# ----------------------------------------------------------------------
# openloop.py   undamped integrator alone, open loop
# ----------------------------------------------------------------------
"""The undamped integrator with its clock generator and bias, both inputs
at agnd, and as the load on v1 either the damped integrator's phase-2
branch (the integrator alone) or the whole damped integrator, which also
loads the clock generator as in the filter; with the latter, the input
takes agnd through the benches' 1 kohm source. With the loop open, the
charge left on sn each clock period shows as a drift of v1 from period to
period, of C2 per volt: drift() reads v1 at the falling edges of phi2,
stepped() and split_run() 1 ns before p2e falls. Split joins the damped
integrator by some of its paths only, for the offset decomposition."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bakquad import capacitors, deck, measure

CYCLES = 24
SETTLE = 6

DECK = """\
* undamped integrator, open loop
.include "{header}"
.include "{netlist}"

* supply and analog ground through 100 ohm; OTA1's reference is agnd, as
* in the filter, so that it takes the same kicks, with any forced offset
* in series
vdd    vdd      0      {{vdd}}
vag    agsrc    0      {agnd}
rag    agsrc    agnd   {agnd_ohm:g}
vref   ref      agnd   {ref_source}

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
xint   {vin} agnd v1 agnd ref vbp vbn full fullb p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 integrator

{extra}{load}

* The clock generator has no operating point at ss and -20 C without a
* first guess; this is its state while ck is low.
.nodeset v(p1)=0 v(p1e)=0 v(p2)={{vdd}} v(p2e)={{vdd}} v(phi2)={{vdd}}{nodeset}
.ic {load_ic}v(v1)={agnd} v(xint.sn)={ref:.6g} v(xint.q)={agnd} v(xint.o1)={agnd} v(xint.o2)={agnd} v(xint.b)={agnd}
.option method=gear reltol=1e-4
.tran {step:.4e} {stop:.6e} 0 2n
.control
save v(v1) v(phi2){saves}
run
rusage tranpoints
wrdata wave.txt v(v1) v(phi2){saves}
.endc
.end
"""


BRANCH = "* phase-2 branch of the damped integrator (Cb) as the load on v1\n" \
         "xsload v1 ld p2 p2b vdd 0 tgate w=4u l=0.5u\n"

# The damped integrator as in the filter: v1 on its Cb branch, its output
# vd on the next stage's 1 pF, with the top level's wire estimates. Its
# switches load the clock generator as in the filter, and both inputs
# take agnd through the whole-filter benches' 1 kohm source, which the
# switches' edges kick through C1a and Ci.
DAMPED = """\
* the damped integrator as the load on v1 and on the clock generator
{input}xdamp  {vin} {v1} vd {agnd} vbp vbn full fullb {clocks} vdd 0 damped
xcl    vd     0      cap_cmim w=25.8u l=25.8u
cwv1   v1     0      15f
cwvd   vd     0      15f
"""
DAMPED_NODES = ("vd", "xdamp.sn", "xdamp.x", "xdamp.ab", "xdamp.ae")
CLOCKS = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")


@dataclass(frozen=True)
class Split:
    """How the damped integrator meets the undamped one. Each own_ flag
    takes one of its paths away: own_clocks puts it on a second clock
    generator from the same ck, own_agnd its agnd port on its own 100 ohm
    source, own_v1 its v1 port on its own source, with the Cb branch
    left on v1. source_ohm is vin's source: None for 1 kohm from agnd,
    0 for vin on agnd itself, else an own source of that resistance."""
    own_clocks: bool = False
    own_agnd: bool = False
    own_v1: bool = False
    source_ohm: float = None
    agnd_ohm: float = 100.0


def _branch():
    return BRANCH + "\n".join(f"xcb{i}   ld agnd cap_cmim w=5.77u l=5.77u" for i in range(capacitors.COUNTS["Cb"]))


def _damped(split):
    """The damped load's netlist lines, extra nodesets and vin node."""
    lines, nodeset = [], ""
    agnd, clocks = "agnd", " ".join(CLOCKS)
    if split.own_agnd:
        agnd = "agndd"
        lines += [f"vagd   agdsrc   0      {deck.AGND}", "ragd   agdsrc   agndd  100"]
    if split.own_clocks:
        clocks = " ".join(name + "d" for name in CLOCKS)
        lines += [f"xgend  ck {clocks} phi2d vdd 0 clkgen", "xcphid phi2d 0 cap_cmim w=11.5u l=11.5u"]
        nodeset = " v(p1d)=0 v(p1ed)=0 v(p2d)={vdd} v(p2ed)={vdd} v(phi2d)={vdd}"
    v1 = "v1"
    if split.own_v1:
        v1 = "v1d"
        lines += [f"vv1d   v1dsrc   0      {deck.AGND}", "rv1d   v1dsrc   v1d    100"]
    if split.source_ohm is None:
        source, vin = "rin    agnd   vin    1k\n", "vin"
    elif split.source_ohm == 0:
        source, vin = "", agnd
    else:
        source, vin = "", "vin"
        lines += [f"vsig   insrc    0      {deck.AGND}", f"rin    insrc    vin    {split.source_ohm:g}"]
    extra = "".join(line + "\n" for line in lines)
    load = DAMPED.format(input=source, vin=vin, v1=v1, agnd=agnd, clocks=clocks)
    if split.own_v1:
        load += _branch() + "\n"
    return extra, load, nodeset, "agnd" if vin == agnd else vin


def text(header, netlist, speed, ref=deck.AGND, cycles=CYCLES, damped=False, step=None, saves=(), stop=None,
         split=Split()):
    """Deck of the open-loop integrator at a speed. With damped, the whole
    damped integrator is the load, joined as split says; step = (time,
    volts) moves OTA1's reference by volts at that time. The run stops at
    stop (seconds), or half a period after the last phi2 fall."""
    period = 1 / deck.filter_clock(speed)
    extra, nodeset, vin = "", "", "agnd"
    if damped:
        extra, load, nodeset, vin = _damped(split)
        load_ic = "".join(f"v({node})={deck.AGND} " for node in DAMPED_NODES)
    else:
        load, load_ic = _branch(), ""
    offset = ref - deck.AGND
    ref_source = f"{offset:.6g}"
    if step:
        at, volts = step
        ref_source = f"pwl(0 {offset:.6g} {at:.6e} {offset:.6g} {at + 1e-9:.6e} {offset + volts:.6g})"
    return DECK.format(header=header, netlist=netlist, agnd=deck.AGND, ref=ref, ref_source=ref_source,
                       vin=vin, agnd_ohm=split.agnd_ohm, extra=extra, nodeset=nodeset,
                       full=int(speed), fullb=1 - int(speed), delay=period / 4, width=period / 2 - 1e-9,
                       period=period, step=period / 50, stop=stop or (cycles + 0.75) * period, load=load, load_ic=load_ic,
                       saves="".join(f" v({node})" for node in saves))


def drift(work, speed, vdd, ref=deck.AGND, cycles=CYCLES, settle=SETTLE, files=None):
    """Mean change of v1 per clock period at the falling edges of phi2,
    with the run's CPU seconds and accepted points."""
    work = Path(work)
    start = deck.child_cpu()
    log = deck.ngspice(text(*(files or deck.signoff_files()), speed, ref, cycles), work)
    seconds = deck.child_cpu() - start
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise deck.RunError(f"no time point count in {work}/ngspice.log")
    t, (v1, phi2) = deck.read_wrdata(work / "wave.txt", 2)
    edges = measure.crossings(t, phi2, vdd / 2, falling=True)[settle:]
    if edges.size < cycles - settle - 1:
        raise deck.RunError(f"{edges.size} phase-2 edges after settling, {cycles - settle - 1} expected")
    samples = measure.sample(t, v1, edges)
    slope = float(np.polyfit(np.arange(samples.size), samples, 1)[0])
    return slope, seconds, int(points[1])


def charge(slope):
    """Charge returned to sn per period (C) for a drift of v1 per period.
    The whole loop cancels it through C1b, so q / C1b is the filter's output offset."""
    return slope * capacitors.farads("C2")


# ======================================================================
# Model block: charge and balance gain in one run
# ======================================================================
STEP_CYCLES = 5
STEP_AFTER = 2      # OTA1's reference steps a tenth of a period after this phi2 fall
STEP_V = 20e-3


def stepped(work, speed, vdd, files, volts=STEP_V, cycles=STEP_CYCLES, after=STEP_AFTER):
    """Open-loop run with the damped integrator as the load and OTA1's
    reference stepped by volts after the phi2 fall numbered after. Returns
    a dict: drift, v1's change per period before the step; per_volt, its
    change per volt of reference after it; read_step, the damped output's
    move from C1b's sampling (p2e falls) to the output's (phi2 falls);
    phase_s, the mean length of phase 2 (phi2 high); cpu_s and points.
    The first period, from the initial state, and the period that holds
    the step are left out."""
    work = Path(work)
    period = 1 / deck.filter_clock(speed)
    # phi2 falls as ck rises, a quarter period after each period's start
    at = (after + 0.25 + 0.1) * period
    start = deck.child_cpu()
    # the run ends a tenth of a period after the last phi2 fall
    log = deck.ngspice(text(*files, speed, cycles=cycles, damped=True, step=(at, volts), saves=("vd", "p2e"),
                            stop=(cycles + 0.35) * period), work)
    seconds = deck.child_cpu() - start
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise deck.RunError(f"no time point count in {work}/ngspice.log")
    t, (v1, phi2, vd, p2e) = deck.read_wrdata(work / "wave.txt", 4)
    falls = measure.crossings(t, phi2, vdd / 2, falling=True)
    rises = measure.crossings(t, phi2, vdd / 2, falling=False)
    ends = measure.crossings(t, p2e, vdd / 2, falling=True)
    if falls.size < cycles + 1:
        raise deck.RunError(f"{falls.size} phase-2 ends, {cycles + 1} expected")
    # Each period is read 1 ns before p2e falls, while phase 2 is still
    # held: on the edge itself the switches' kicks scatter v1 by up to 30 uV.
    # phi2 may fall just before or just after p2e.
    try:
        quiet = measure.matched_edges(falls, ends, period / 4) - 1e-9
    except measure.MeasureError as error:
        raise deck.RunError(f"phi2 and p2e falls do not pair: {error}") from error
    # phase 2 of each whole period; the run starts inside the first one
    highs = [fall - rises[rises < fall].max() for fall in falls[1:] if np.any(rises < fall)]
    if len(highs) < cycles:
        raise deck.RunError(f"{len(highs)} whole phases 2, {cycles} expected")
    samples = measure.sample(t, v1, quiet)
    first = float(np.polyfit(np.arange(1, after + 1), samples[1:after + 1], 1)[0])
    second = float(np.polyfit(np.arange(after + 1, cycles + 1), samples[after + 1:cycles + 1], 1)[0])
    reads = measure.sample(t, vd, falls[1:after + 1]) - measure.sample(t, vd, quiet[1:after + 1])
    return {"drift": first, "per_volt": (second - first) / volts, "read_step": float(np.mean(reads)),
            "phase_s": float(np.mean(highs)), "cpu_s": seconds, "points": int(points[1])}


# ======================================================================
# Decomposition: one cause at a time
# ======================================================================
SPLIT_CYCLES = 12
SPLIT_SETTLE = 3
AFTER_P2 = 0.1e-9


def read_instants(t, phi2, p2e, p2, vdd, period):
    """Per period: 1 ns before p2e falls (C1b's sampling, held), midway
    between p2e's and p2's falls, AFTER_P2 after p2 falls, and phi2's fall,
    which may come just before or just after p2e's."""
    falls = measure.crossings(t, phi2, vdd / 2, falling=True)
    try:
        ends = measure.matched_edges(falls, measure.crossings(t, p2e, vdd / 2, falling=True), period / 4)
        p2_ends = measure.matched_edges(falls, measure.crossings(t, p2, vdd / 2, falling=True), period / 4)
    except measure.MeasureError as error:
        raise deck.RunError(f"phi2, p2e and p2 falls do not pair: {error}") from error
    if np.any(p2_ends <= ends):
        raise deck.RunError("p2 does not fall after p2e")
    return {"quiet": ends - 1e-9, "between": (ends + p2_ends) / 2, "after_p2": p2_ends + AFTER_P2, "phi2": falls}


def split_run(work, speed, vdd, files, ref=deck.AGND, damped=True, split=Split(), cycles=SPLIT_CYCLES,
              settle=SPLIT_SETTLE):
    """One open-loop run. Returns drift, v1's change per period read 1 ns
    before p2e falls; sn, its mean level then; with damped, reads, the damped output's mean move
    from that instant to each later one (read_instants); cpu_s, points."""
    work = Path(work)
    period = 1 / deck.filter_clock(speed)
    saves = ("p2e", "p2", "xint.sn") + (("vd",) if damped else ())
    start = deck.child_cpu()
    log = deck.ngspice(text(*files, speed, ref=ref, cycles=cycles, damped=damped, saves=saves, split=split), work)
    seconds = deck.child_cpu() - start
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise deck.RunError(f"no time point count in {work}/ngspice.log")
    t, columns = deck.read_wrdata(work / "wave.txt", 2 + len(saves))
    v1, phi2, p2e, p2, sn = columns[:5]
    instants = read_instants(t, phi2, p2e, p2, vdd, period)
    if instants["quiet"].size < cycles:
        raise deck.RunError(f"{instants['quiet'].size} whole periods, {cycles} expected")
    kept = slice(settle, cycles)
    samples = measure.sample(t, v1, instants["quiet"][kept])
    found = {"drift": float(np.polyfit(np.arange(samples.size), samples, 1)[0]), "cpu_s": seconds,
             "points": int(points[1]), "sn": float(np.mean(measure.sample(t, sn, instants["quiet"][kept])))}
    if damped:
        vd = columns[5]
        held = measure.sample(t, vd, instants["quiet"][kept])
        found["reads"] = {name: float(np.mean(measure.sample(t, vd, instants[name][kept]) - held))
                          for name in ("between", "after_p2", "phi2")}
    return found


def output_mv(drift):
    """A drift of v1 per period as the filter's output offset (mV)."""
    return charge(drift) / capacitors.farads("C1b") * 1e3


# ======================================================================
# OTA1's systematic offset
# ======================================================================
# OTA1 is the ota cell, so its offset is taken on the cell at unity gain,
# where out sits at ref + offset and near agnd as in the integrator. The
# drawn integrator's operating point does not converge with sn closed to
# out, and its transient start gives the same figure at tt.
OFFSET_DECK = """\
* OTA1 at unity gain, output at agnd
.include "{header}"
.include "{netlist}"

vdd    vdd      0      {{vdd}}
vref   refsrc   0      {agnd}
rref   refsrc   ref    100
vfull  fullsrc  0      {{{full}*vdd}}
vfullb fullbsrc 0      {{{fullb}*vdd}}
rfull  fullsrc  full   50
rfullb fullbsrc fullb  50

xbias  vbp vbn vdd 0 bias
xota   ref out out vbp vbn full fullb vdd 0 ota

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let ota_offset_mv = (v(out) - v(ref)) * 1e3
echo "ota_offset_mv = $&ota_offset_mv"
.endc
.end
"""


def ota_offset(work, speed, files):
    """OTA1's input offset, sn less ref at unity gain (V), and the run's
    CPU seconds. A reference at agnd less this puts sn at agnd."""
    start = deck.child_cpu()
    text = OFFSET_DECK.format(header=files[0], netlist=files[1], agnd=deck.AGND, full=int(speed), fullb=1 - int(speed))
    log = deck.ngspice(text, Path(work))
    if re.search(r"(?i)gmin stepping failed|source stepping failed", log):
        raise deck.RunError(f"the offset deck in {work} found no operating point")
    values = re.findall(r"(?m)^ota_offset_mv = (\S+)", log)
    if len(values) != 1:
        raise deck.RunError(f"the offset deck in {work} printed no offset")
    return float(values[0]) * 1e-3, deck.child_cpu() - start
