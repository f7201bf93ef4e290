# ----------------------------------------------------------------------
# deck.py   whole-filter transient decks and their runs
# ----------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bakquad import capacitors, measure

MASTER_HZ = 5.12e6
AGND = 0.35

# The top level is included by the decks, not listed to signoff: a listed
# parent would hide the drawn integrator's extraction.
TOP = Path(__file__).resolve().parents[1] / "circuits" / "bakquad.sp"

# internal nodes preset at agnd before the first edge
PRESET = ["v1", "xint.sn", "xint.b", "xint.a1", "xint.a2", "xint.q", "xint.o1", "xint.o2",
          "xdamp.sn", "xdamp.x", "xdamp.ab", "xdamp.ae"]


class RunError(RuntimeError):
    """A simulation did not run or left no usable record."""


# ngspice cuts its truncation-error factor trtol from 7 to 1 for the whole
# deck when it holds XSPICE devices, here only the clock controller's
# event-driven gates. Runs whose figures come from fits over many samples
# may keep the default of 7 (xtrtol); the offset run takes 2, since at 7
# its samples scatter by 1 to 2 uV (design notes 2.16), and at 2 and a
# reltol of 2e-4 it reads within 7 uV of trtol 1 and a reltol of 1e-4
# (design notes 2.18).
XTRTOL = 7
OFFSET_XTRTOL = 2
RELTOL = 2e-4


def filter_clock(speed):
    return MASTER_HZ if int(speed) else MASTER_HZ / 4


# Clock phase after reset, as the clock controller sets it. Reset is
# released at 300 ns. In slow mode the divided clock rises on the fifth
# master edge after that and then every fourth, and cycle 0 is the second
# slow cycle. In fast mode the filter clock is the master clock (phase 1
# while it is high) from 4.74 us on, and cycle 0 is the third whole fast
# period after that (design notes 2.17).
FIRST_FAST_CYCLE = 27
FIRST_SLOW_CYCLE = 0

# Step ceiling of the whole-filter runs: 2 ns in fast mode (section 2.3 of
# the design notes), the same fraction of a filter period in slow mode.
FAST_CEILING_S = 2e-9
TIE_ROFF_SOFT = 1e12


def step_ceiling(speed):
    return FAST_CEILING_S * MASTER_HZ / filter_clock(speed)


def mid_phase(speed, cycle, phase):
    """Time of the middle of phase 1 or 2 in a filter clock cycle."""
    master = 1 / MASTER_HZ
    if int(speed):
        return (FIRST_FAST_CYCLE + cycle) * master + (master / 2 if phase == 1 else 0.0)
    return master / 4 + (8 + 4 * (FIRST_SLOW_CYCLE + cycle)) * master + (2 * master if phase == 1 else 0.0)


@dataclass
class Transient:
    speed: int
    cycles: int
    vin: str = f"dc {AGND}"
    tone: str | tuple = ""
    save: tuple = ("vout", "phi2", "vin")
    reset_ns: float = 300.0
    reltol: float = RELTOL
    nodeset: dict = None
    preset: dict = None      # node: volts in place of agnd (PRESET names, and vout)
    held: tuple = None       # (v1 - sn of OTA1, vout - sn of OTA2, o1 and o2 less agnd), volts
    source_ohm: float = 1e3  # input source; 0 ties vin to it
    agnd_ohm: float = 100.0  # analog ground's source
    stop_s: float = None     # in place of the middle of the last phase 2
    xtrtol: int = None       # trtol beside the XSPICE devices; None leaves ngspice's 1
    ceiling_s: float = None  # step ceiling; None takes step_ceiling(speed)
    tie_roff: float = 1e18   # off resistance of the operating-point ties

    @property
    def stop(self):
        return self.stop_s or mid_phase(self.speed, self.cycles, 2)

    @property
    def ceiling(self):
        return self.ceiling_s or step_ceiling(self.speed)

    def source_lines(self):
        """The input source, with any tones in series below it."""
        tones = [self.tone] if isinstance(self.tone, str) else list(self.tone)
        tones = [tone for tone in tones if tone]
        nodes = ["insrc"] + [f"tone{k + 1}" if len(tones) > 1 else "tone" for k in range(len(tones))] + ["0"]
        names = ["vsig"] + [f"vtone{k + 1}" if len(tones) > 1 else "vtone" for k in range(len(tones))]
        return [f"{name:<6} {top:<6} {bottom:<6} {value}"
                for name, top, bottom, value in zip(names, nodes, nodes[1:], [self.vin] + tones)]

    def text(self, header, netlist):
        period = 1 / MASTER_HZ
        width = period / 2 - 1e-9
        lines = [
            "* bakquad whole-filter transient",
            f'.include "{header}"',
            f'.include "{netlist}"',
            f'.include "{TOP}"',
            "",
            "* supplies and analog ground through its 100 ohm source",
            "vdd    vdd    0      {vdd}",
            f"vag    agsrc  0      {AGND}",
            f"rag    agsrc  agnd   {self.agnd_ohm:g}",
            "",
            "* master clock through 50 ohm, 1 ns edges",
            f"vclk   clksrc 0      pulse(0 {{vdd}} {period / 4:.6e} 1n 1n {width:.6e} {period:.6e})",
            "rclk   clksrc clk    50",
            "",
            "* mode and reset",
            f"vspd   spdsrc 0      {{{int(self.speed)}*vdd}}",
            "rspd   spdsrc speed  1k",
            f"vrst   rstsrc 0      pwl(0 0 {self.reset_ns}n 0 {self.reset_ns + 1}n {{vdd}})",
            "rrst   rstsrc rst_n  1k",
            "",
            f"* input through {self.source_ohm:g} ohm",
            *self.source_lines(),
            f"rin    insrc  vin    {self.source_ohm:g}" if self.source_ohm else "vin0   insrc  vin    0",
            "",
            "xdut   vin vout phi2 agnd clk speed rst_n vdd 0 bakquad",
            "",
            "* next-stage loads: 1 pF on vout, 200 fF on phi2",
            "xcl    vout   0      cap_cmim w=25.8u l=25.8u",
            "xcphi  phi2   0      cap_cmim w=11.5u l=11.5u",
            "",
        ]
        preset = {"xdut." + node: AGND for node in PRESET} | {"vout": AGND}
        for node, value in (self.preset or {}).items():
            key = node if node == "vout" else "xdut." + node
            if key not in preset:
                raise RunError(f"{node} is not a preset node")
            preset[key] = value
        if self.held:
            c2, d, plates = self.held
            # Bench-only preset. For the operating point each OTA output is
            # tied to its summing node through a set voltage, so that the OTA
            # sits at its own offset and C2 and D hold the charge of the
            # balance; the ties open 1 ps into the run. Only o1 and o2, which
            # float in phase 2, keep an initial condition.
            lines += [
                "* operating-point ties, open from 1 ps on",
                "vtie   tie    0      pwl(0 1 1p 0)",
                "stie1  xdut.v1 tie1  tie 0 tie",
                f"vtie1  tie1   xdut.xint.sn  {c2:.6g}",
                "stie2  vout   tie2   tie 0 tie",
                f"vtie2  tie2   xdut.xdamp.sn {d:.6g}",
                f".model tie sw vt=0.5 vh=0.1 ron=1 roff={self.tie_roff:g}",
                "",
            ]
            preset = {"xdut.xint.o1": AGND + plates, "xdut.xint.o2": AGND + plates}
        # The clock generator's operating point diverges at ss and -20 C
        # without a first guess. This is its state while reset holds ck low.
        lines.append(".nodeset v(xdut.p1)=0 v(xdut.p1e)=0 v(xdut.p2)={vdd} v(xdut.p2e)={vdd} v(phi2)={vdd}")
        if self.nodeset:
            lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in self.nodeset.items()))
        # The co-simulated clock controller gives its outputs only once the
        # run has started, so for the operating point fullb is held at the
        # level that reset gives it (quarter bias), as full is by its buffer.
        preset["xdut.fullb"] = "{vdd}"
        lines.append(".ic " + " ".join(f"v({node})={value if isinstance(value, str) else f'{value:.6g}'}"
                                       for node, value in preset.items()))
        lines += [
            f".option method=gear reltol={self.reltol:g}" + (f" xtrtol={self.xtrtol}" if self.xtrtol else ""),
            f".tran {1 / filter_clock(self.speed) / 50:.4e} {self.stop:.6e} 0 {self.ceiling:.4g}",
            ".control",
            "save " + " ".join(f"v({node})" for node in self.save) + " i(vdd)",
            "run",
            "rusage totiter traniter tranpoints accept rejected",
            "wrdata wave.txt " + " ".join(f"v({node})" for node in self.save) + " i(vdd)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


def power_up_text(transient, header, netlist, stop=3e-6):
    """A run from all nodes at zero with reset held throughout, which ends
    in the state that the operating point of the transient should find, and
    writes every node voltage."""
    held = replace(transient, reset_ns=2 * stop * 1e9, nodeset=None)
    text = held.text(header, netlist)
    text = re.sub(r"(?m)^\.tran .*$", f".tran 1n {stop:.6e} 0 2n uic", text)
    return re.sub(r"(?ms)^\.control.*^\.endc", "\n".join([
        ".control", "save all", "run", "set filetype=ascii", "write state.raw", ".endc"]), text)


def read_state(path):
    """Node voltages at the last point of an ascii raw file, internal device nodes left out."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    text = path.read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+$", head.split("Variables:")[-1])
    numbers = values.split()
    if not names or len(numbers) % (len(names) + 1):
        raise RunError(f"{path} does not hold whole points of {len(names)} variables")
    last = numbers[-len(names):]
    state = {}
    for name, number in zip(names, last):
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()]+)", name)
        if match and "#" not in name and name != "time" and not name.endswith("branch"):
            state[match.group(1)] = float(number)
    return state


def ngspice(text, work):
    """Run one deck in its own folder and return its log; a failed run raises."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "ngspice.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise RunError(f"ngspice failed in {work}; see ngspice.log")
    # A co-simulated cell that did not load leaves only this warning.
    if re.search(r"(?i)mismatched xspice/co-simulator", log):
        raise RunError(f"the co-simulated clock controller did not load in {work}; see ngspice.log")
    return log


def child_cpu():
    """CPU seconds (user and system) of every finished child so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def signoff_files():
    """The models and cells that signoff hands to a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and cells")
    return header, netlist


def run(transient, folder, name="run"):
    """Run one transient in folder with the sign-off header and netlist;
    return the waveform columns and the run's CPU seconds and points."""
    work = Path(folder) / name
    files = signoff_files()
    start = child_cpu()
    try:
        log = ngspice(transient.text(*files), work)
    except RunError:
        failed = (work / "ngspice.log").read_text()
        # Some mismatch samples stall as the operating-point ties open,
        # where their off resistance jumps by 18 decades. Such a run is run
        # again with ties of 1e12 ohm off, which with the states' swing of
        # 0.1 V or less leak under 0.01 fC over the longest run.
        stall = re.search(r"(?i)timestep too small; time = ([0-9.eE+-]+)", failed)
        if stall and float(stall[1]) < 1e-9 and transient.held and transient.tie_roff > TIE_ROFF_SOFT:
            print(f"deck: timestep too small as the ties open in {work}; run again with ties of "
                  f"{TIE_ROFF_SOFT:g} ohm off", file=sys.stderr)
            columns, _, points = run(replace(transient, tie_roff=TIE_ROFF_SOFT), folder, name)
            return columns, child_cpu() - start, points
        # A slow-mode run whose longer step ceiling stalls on an edge is
        # run again with the fast-mode ceiling.
        if re.search(r"(?i)timestep too small", failed) and not re.search(r"(?i)transient op failed", failed) \
                and transient.ceiling > FAST_CEILING_S:
            print(f"deck: timestep too small in {work} with a {transient.ceiling * 1e9:g} ns step ceiling; "
                  f"run again with {FAST_CEILING_S * 1e9:g} ns", file=sys.stderr)
            columns, _, points = run(replace(transient, ceiling_s=FAST_CEILING_S), folder, name)
            return columns, child_cpu() - start, points
        # Some mismatch samples at slow_cold leave the operating point
        # without a solution. A power-up from zero with reset held ends in
        # the state it should find, which then seeds it.
        if not re.search(r"(?i)transient op failed|operating point could not", failed):
            raise
        ngspice(power_up_text(transient, *files), work / "power_up")
        state = read_state(work / "power_up" / "state.raw")
        print(f"deck: no operating point in {work}; seeded from a power-up of {len(state)} nodes", file=sys.stderr)
        log = ngspice(replace(transient, nodeset=state).text(*files), work)
    seconds = child_cpu() - start
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    columns = read_wrdata(work / "wave.txt", len(transient.save) + 1)
    return columns, seconds, int(points[1]) if points else -1


def read_wrdata(path, count):
    """Time and count value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise RunError(f"{path} holds {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def phase2_samples(t, vout, phi2, vdd, skip=0):
    """vout at each falling edge of phi2, after skip edges."""
    edges = measure.crossings(t, phi2, vdd / 2, falling=True)[skip:]
    if edges.size < 4:
        raise RunError("fewer than four phase-2 edges in the run")
    return edges, measure.sample(t, vout, edges)


# ======================================================================
# States preset from the charge balance
# ======================================================================
PRESET_SAVE = ("xdut.v1", "vout", "xdut.xint.sn", "xdut.xdamp.sn", "agnd", "phi2", "xdut.full")
PRESET_LEAD = 20e-9     # states read this long before a phi2 fall, in phase 2


def balance_states(offset1, offset2, output):
    """(v1 - sn, vout - sn of OTA2, CA plates less agnd) of the settled
    filter in phase 2, for OTA offsets offset1 and offset2 and an output
    offset, without the switches' charge. Over a period the damped
    integrator takes no net charge, with its input at agnd:
    Cb (v1 - agnd + X2) + Ce (X2 - Vo) = 0."""
    ratio = capacitors.COUNTS["Ce"] / capacitors.COUNTS["Cb"]
    v1 = -(1 + ratio) * offset2 + ratio * output
    return (v1 - offset1, output - offset2, offset1 / 2)


def period_map():
    """A of the charge equations from one phase-2 instant to the next, on
    the deviations of C2's state (v1) and D's state (vout) from where they
    settle: vout moves in phase 1 by Cb v1 against D and Ce, and v1 in
    phase 2 by C1b vout over C2."""
    count = capacitors.COUNTS
    damp = count["D"] / (count["D"] + count["Ce"])
    feed = count["Cb"] / (count["D"] + count["Ce"])
    gain = count["C1b"] / count["C2"]
    return np.array([[1 - gain * feed, -gain * damp], [feed, damp]])


def balanced_start(base, vdd, output, folder):
    """Preset for the whole-filter run base. A short run of the same deck from
    the charge balance with no OTA offset reads C2's and D's states at the
    phase-2 instants of its clock periods. At speed 0 it runs two periods;
    at speed 1 it runs on past the change to the fast clock to the offset
    run's second sample, since the change to full bias and the fast clock
    step both states. Where they settle follows from the last two instants
    and the design's period map, and the preset is moved by what brings the
    last instant there, taken back through the map to the start. Returns
    the held states and the short run's CPU seconds."""
    speed = base.speed
    guess = balance_states(0.0, 0.0, output)
    if int(speed):
        stop = mid_phase(speed, 1, 2) + 0.5 / MASTER_HZ
    else:
        stop = 1.04e-6 + 1.6 * 4 / MASTER_HZ
    # The probe only places the start, so it may take the fits' trtol and
    # the slow-mode step ceiling at both speeds. It runs with vin at agnd,
    # since a tone that starts within it would be taken for the loop's
    # own settling.
    probe = replace(base, cycles=1, vin=f"dc {AGND}", tone="", save=PRESET_SAVE, held=guess, stop_s=stop,
                    xtrtol=XTRTOL, ceiling_s=step_ceiling(0))
    (t, (v1, vout, sn1, sn2, agnd, phi2, full, _)), seconds, _ = run(probe, folder, "preset")
    falls = measure.crossings(t, phi2, vdd / 2, falling=True)
    if falls.size < 2:
        raise RunError(f"{falls.size} phi2 falls in the preset run, 2 or more expected")
    # the last two falls one filter period apart: at speed 1 the fast clock runs
    if abs(np.diff(falls[-2:])[0] * filter_clock(speed) - 1) > 0.05:
        raise RunError("the preset run's last periods are not at the filter clock: the controller's start has moved")

    at = falls - PRESET_LEAD
    c2 = measure.sample(t, v1, at) - measure.sample(t, sn1, at)
    d = measure.sample(t, vout, at) - measure.sample(t, sn2, at)
    offset1 = measure.sample(t, sn1, at[-1:])[0] - measure.sample(t, agnd, at[-1:])[0]
    bias = measure.sample(t, full, at) > vdd / 2
    # full bias comes on between the first and second instants at speed 1
    if bias[0] or bool(bias[-1]) != bool(int(speed)) or (int(speed) and not bias[1:].all()):
        raise RunError("full bias does not change where expected: the controller's start has moved")

    a = period_map()
    states = np.column_stack([c2, d])
    step = states[-1] - a @ states[-2]
    settled = np.linalg.solve(np.eye(2) - a, step)
    last = falls.size - 1
    start = np.array(guess[:2]) + np.linalg.solve(np.linalg.matrix_power(a, last), settled - states[last])
    return (float(start[0]), float(start[1]), offset1 / 2), seconds
