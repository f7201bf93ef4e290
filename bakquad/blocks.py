# ----------------------------------------------------------------------
# blocks.py   block benches that give the product model its parameters
# ----------------------------------------------------------------------
"""Each block runs at the corner of the sign-off run that calls it, on the
cells that signoff hands over, with the kit's mismatch off: the model
gives the systematic mean. The OTA deck is the ota_ac bench's deck, with
its speed from the run's header and half its points per decade (its
open-loop gain at three output levels and its loop crossover at a
feedback factor near 0.4), the switch is the C1 input transmission gate,
the integrator is the open-loop run of bakquad/openloop.py with the
whole damped integrator as its load, and the damped integrator's lag is
a run of the same deck with a ramp on vin. The drawn integrator's
couplings between signal plates are read from the netlist."""

import fcntl
import hashlib
import json
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bakquad import capacitors, deck, measure, model, openloop

ROOT = Path(__file__).resolve().parents[1]
OTA_DECK = ROOT / "benches" / "ota_ac.sp"
LEVELS_V = (-0.2, 0.0, 0.2)   # output levels of the ota_ac deck's gain loop, in its order

# The blocks' figures are the same for every mismatch sample of a corner
# and speed (mismatch off, the same cells), so a sign-off run makes them
# once for each and its other samples read them (run_once). The key holds
# the corner's models without mismatch (less comments and the sample's
# seed), the cells, the speed, the supply and the sources that make them.
CACHE = ROOT / "build" / "cache" / "blocks"
SOURCES = [ROOT / "bakquad" / name for name in ("blocks.py", "openloop.py", "deck.py", "measure.py", "capacitors.py")]

# The C1 input switch of the integrator (xsa1), at agnd with 1 mV across
SWITCH = """\
* C1 input switch at agnd, on
.include "{header}"
.include "{netlist}"
vdd  vdd 0 {{vdd}}
va   a   0 {agnd}
vb   b   0 {agnd_plus}
xsw  a b vdd 0 vdd 0 tgate w=1u l=0.5u
.control
set num_threads=1
op
let ohm = 1e-3 / i(vb)
echo "switch_ohm = $&ohm"
.endc
.end
"""


# Damped integrator's lag behind a continuous input: the open-loop deck
# with the damped integrator's v1 port on its own source at agnd, and vin
# ramped up and down through the 1 kohm source. The damped summing node
# is read 1 ns before p1e falls (x leaves it) and before p2e falls, on
# reads at least LAG_CLEAR periods after each turn of the ramp.
LAG_HOLD = 1         # periods at agnd before the ramp
LAG_LEG = 3          # periods up, then as many down
LAG_RISE_V = 20e-3   # ramp per period
LAG_CLEAR = 0.9
LAG_LEAD = 1e-9

# Couplings of the drawn integrator that act as signal capacitors: a1 to b
# switches with C1a, a2 to b with C1b, and out to sn, or to b while it is
# on sn in phase 2, integrates with C2.
COUPLED = {"C1a": (("a1", "b"),), "C1b": (("a2", "b"),), "C2": (("out", "sn"), ("b", "out"))}


@dataclass
class Blocks:
    gain: dict            # OTA open-loop gain (V/V) at each output level from agnd
    crossover_hz: float   # OTA loop crossover at the ota_ac deck's feedback factor
    phase_margin_deg: float
    switch_ohm: float     # C1 input switch on resistance at agnd
    charge_c: float       # charge returned to sn a period, integrator open loop (openloop.charge)
    balance: float        # filter output offset per volt of OTA1 offset (mV/mV)
    read_step_v: float    # damped output's move from C1b's sampling to the output's
    phase_s: float        # length of phase 2 (phi2 high)
    cpu_s: float
    points: int
    lag1: float = 0.0     # damped output's lag behind vin through Ci in phase 1, periods
    lag2: float = 0.0     # the same in phase 2
    strays: dict = None   # couplings added to C1a, C1b and C2 (F)


def mismatch_free(header, folder):
    """A copy of the run's header that loads each kit section without its
    mismatch (section NAME_mismatch becomes NAME)."""
    text = Path(header).read_text()
    plain, count = re.subn(r"(?m)^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text)
    path = Path(folder) / "header_no_mismatch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {header} with {count} sections loaded without mismatch\n" + plain)
    return path


def _echoed(log, name):
    values = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not values:
        raise deck.RunError(f"the block deck printed no {name}")
    return [float(value) for value in values]


def _ota_text(header, netlist, levels):
    """The ota_ac deck with the run's header, its gain loop at levels."""
    body = OTA_DECK.read_text()
    # the speed comes from the run's header
    body, count = re.subn(r"(?m)^\.param speed = \S+\n", "", body)
    if count != 1:
        raise deck.RunError(f"{OTA_DECK} no longer sets its speed in one .param line")
    # half the ota_ac bench's points per decade from 1 kHz: the crossover
    # lies at 3 to 25 MHz and the loop gain at 1 kHz is not used here
    body, count = re.subn(r"(?m)^ac dec 40 100 1e9$", "ac dec 20 1e3 1e9", body)
    if count != 2:
        raise deck.RunError(f"{OTA_DECK} no longer holds its two loop-gain sweeps")
    loop = "foreach level " + " ".join(f"{level:g}" for level in LEVELS_V)
    body, count = re.subn(rf"(?m)^{re.escape(loop)}$", "foreach level " + " ".join(f"{v:.6g}" for v in levels), body)
    if count != 1:
        raise deck.RunError(f"{OTA_DECK} no longer holds its gain loop over {LEVELS_V}")
    return f'* OTA block of the model\n.include "{header}"\n.include "{netlist}"\n' + body.split("\n", 1)[1]


def _gains_db(log, levels):
    gains = _echoed(log, "gain_db")
    if len(gains) != len(levels):
        raise deck.RunError(f"the OTA deck printed {len(gains)} gains, {len(levels)} expected")
    return gains


def ota(header, netlist, speed, folder):
    """Gain at the three output levels, loop crossover and phase margin."""
    log = deck.ngspice(_ota_text(header, netlist, LEVELS_V), Path(folder) / "ota")
    gains = _gains_db(log, LEVELS_V)
    return ({level: 10 ** (db / 20) for level, db in zip(LEVELS_V, gains)},
            _echoed(log, "crossover_mhz")[0] * 1e6, _echoed(log, "pm_deg")[0])


def gain_at(header, netlist, levels, folder):
    """Open-loop DC gain in dB at each output level (volts from agnd)."""
    log = deck.ngspice(_ota_text(header, netlist, levels), Path(folder))
    return _gains_db(log, levels)


def switch(header, netlist, folder):
    log = deck.ngspice(SWITCH.format(header=header, netlist=netlist, agnd=deck.AGND, agnd_plus=deck.AGND + 1e-3),
                       Path(folder) / "switch")
    return abs(_echoed(log, "switch_ohm")[0])


def couplings(netlist):
    """Capacitors of the integrator's subcircuit that lie between the
    plates of COUPLED, added up for each signal capacitor (F)."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+integrator\s.*?^\.ends", text)
    if not body:
        raise deck.RunError(f"{netlist} holds no integrator")
    found = {name: 0.0 for name in COUPLED}
    for first, second, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", body[0]):
        pair = {first.lower(), second.lower()}
        for name, pairs in COUPLED.items():
            if any(pair == set(nodes) for nodes in pairs):
                found[name] += float(value)
    return found


def lag_text(header, netlist, speed):
    """The open-loop deck with the ramp on vin and the damped summing node saved."""
    period = 1 / deck.filter_clock(speed)
    cycles = LAG_HOLD + 2 * LAG_LEG
    text = openloop.text(header, netlist, speed, cycles=cycles, damped=True, saves=("p1e", "p2e", "xdamp.sn", "agnd"),
                         split=openloop.Split(own_v1=True, source_ohm=1e3), stop=(cycles + 0.35) * period)
    # the ramp turns in the middle of phase 2, where ck is low
    start, turn, end = (cycle * period for cycle in (LAG_HOLD, LAG_HOLD + LAG_LEG, LAG_HOLD + 2 * LAG_LEG))
    top = deck.AGND + LAG_RISE_V * LAG_LEG
    ramp = f"pwl(0 {deck.AGND} {start:.6e} {deck.AGND} {turn:.6e} {top:.6g} {end:.6e} {deck.AGND})"
    text, count = re.subn(rf"(?m)^vsig   insrc    0      {deck.AGND}$", f"vsig   insrc    0      {ramp}", text)
    if count != 1:
        raise deck.RunError("the open-loop deck no longer holds vin's own source")
    return text, (start, turn, end)


def lag(header, netlist, speed, vdd, folder):
    """Damped output's lag behind vin through Ci in each phase (periods):
    the summing node's departure from the ramp up less that from the ramp
    down, over the charge that Ci carries per period of lag."""
    period = 1 / deck.filter_clock(speed)
    text, (start, turn, end) = lag_text(header, netlist, speed)
    work = Path(folder) / "lag"
    begin = deck.child_cpu()
    log = deck.ngspice(text, work)
    seconds = deck.child_cpu() - begin
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise deck.RunError(f"no time point count in {work}/ngspice.log")
    t, (_, _, p1e, p2e, sn, agnd) = deck.read_wrdata(work / "wave.txt", 6)
    c = {name: capacitors.farads(name) for name in capacitors.COUNTS}
    islands = ((p1e, c["D"] + c["Ci"] + c["Cb"] + c["Ce"]), (p2e, c["D"] + c["Ci"]))
    slope = LAG_RISE_V / period
    found = []
    for clock, total in islands:
        reads = measure.crossings(t, clock, vdd / 2, falling=True) - LAG_LEAD
        rising = reads[(reads > start + LAG_CLEAR * period) & (reads < turn)]
        falling = reads[(reads > turn + LAG_CLEAR * period) & (reads < end)]
        if rising.size < 2 or falling.size < 2:
            raise deck.RunError(f"{rising.size} and {falling.size} reads on the ramp's legs, two each needed")
        departure = [np.mean(measure.sample(t, sn, times) - measure.sample(t, agnd, times))
                     for times in (rising, falling)]
        found.append((departure[0] - departure[1]) / 2 * total / (c["Ci"] * slope) / period)
    return found, seconds, int(points[1])


def run(folder, speed, vdd):
    """Every block at the run's corner, mismatch off."""
    folder = Path(folder)
    header, netlist = deck.signoff_files()
    plain = mismatch_free(header, folder)
    start = deck.child_cpu()
    gain, crossover, margin = ota(plain, netlist, speed, folder)
    ohm = switch(plain, netlist, folder)
    cpu = deck.child_cpu() - start
    found = openloop.stepped(folder / "integrator", speed, vdd, (plain, netlist))
    balance = found["per_volt"] * capacitors.COUNTS["C2"] / capacitors.COUNTS["C1b"]
    (lag1, lag2), lag_s, lag_points = lag(plain, netlist, speed, vdd, folder)
    return Blocks(gain=gain, crossover_hz=crossover, phase_margin_deg=margin, switch_ohm=ohm,
                  charge_c=openloop.charge(found["drift"]), balance=balance, read_step_v=found["read_step"],
                  phase_s=found["phase_s"], cpu_s=cpu + found["cpu_s"] + lag_s, points=found["points"] + lag_points,
                  lag1=lag1, lag2=lag2, strays=couplings(netlist))


def cache_key(plain, netlist, speed, vdd):
    """Key of the block figures: what they are made from."""
    models = re.sub(r"(?m)^\*.*\n", "", Path(plain).read_text())
    models = re.sub(r"\bseed=\d+\s*", "", models)
    digest = hashlib.sha256()
    parts = [models, Path(netlist).read_text(), f"speed {int(speed)} vdd {vdd:.6g}"]
    for part in parts + [path.read_text() for path in SOURCES + [OTA_DECK]]:
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()[:24]


def run_once(folder, speed, vdd, cache=CACHE):
    """run() where no other sample of this corner and speed has run the
    blocks; otherwise wait for it and read its figures. Returns the
    figures and the folder whose runs made them."""
    header, netlist = deck.signoff_files()
    key = cache_key(mismatch_free(header, folder), netlist, speed, vdd)
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    record = cache / f"{key}.json"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            data = json.loads(record.read_text())
            made_in = data.pop("folder")
            data["gain"] = {float(level): value for level, value in data["gain"]}
            return Blocks(**data), made_in
        found = run(folder, speed, vdd)
        data = asdict(found) | {"gain": list(found.gain.items()), "folder": str(folder)}
        written = record.with_suffix(".part")
        written.write_text(json.dumps(data))
        written.replace(record)
        return found, str(folder)


def gain_terms(gain):
    """Gain at agnd and the relative fall per volt (tilt) and per volt
    squared (slope) of 1 / A with the output level: A0 / A(v) = 1 + tilt v + slope v^2."""
    a0 = gain[0.0]
    low, high = a0 / gain[-0.2] - 1, a0 / gain[0.2] - 1
    return a0, (high - low) / 0.4, (high + low) / 2 / 0.04


def settle_fraction(crossover_hz, ohm, phase_s):
    """exp(-phase / tau) left of a phase's step: the OTA's loop time
    constant and the switch's with the C1 plate it charges, added."""
    tau = 1 / (2 * np.pi * crossover_hz) + ohm * capacitors.farads("C1a")
    return float(np.exp(-phase_s / tau))


def parameters(found):
    """Model parameters from the blocks. Both OTAs are the same cell. The
    charge that the open-loop integrator returns to sn each period enters
    at the start of phase 2 as charge into sn, hence its sign; the damped
    output's read step is added where the output is read."""
    a0, tilt, slope = gain_terms(found.gain)
    settle = settle_fraction(found.crossover_hz, found.switch_ohm, found.phase_s)
    caps = {name: capacitors.farads(name) + (found.strays or {}).get(name, 0.0) for name in capacitors.COUNTS}
    return model.Parameters(caps=caps, a1=a0, a2=a0, gain_slope=slope, gain_tilt=tilt, q2=-found.charge_c,
                            settle1=settle, settle2=settle, read_step=found.read_step_v, lag1=found.lag1,
                            lag2=found.lag2)


# Figures that the model bench prints for the blocks, and the fields they fill
PRINTED = {
    "block_ota_gain_low_db": None, "block_ota_gain_db": None, "block_ota_gain_high_db": None,
    "block_crossover_mhz": "crossover_hz", "block_phase_margin_deg": "phase_margin_deg",
    "block_switch_ohm": "switch_ohm", "block_charge_fc": "charge_c", "block_balance_mv_per_mv": "balance",
    "block_read_step_mv": "read_step_v", "block_phase2_ns": "phase_s", "block_cpu_s": "cpu_s",
    "block_points": "points", "block_lag1": "lag1", "block_lag2": "lag2",
    "block_c1a_stray_ff": None, "block_c1b_stray_ff": None, "block_c2_stray_ff": None,
}
STRAYS = {"C1a": "block_c1a_stray_ff", "C1b": "block_c1b_stray_ff", "C2": "block_c2_stray_ff"}
SCALE = {"crossover_hz": 1e6, "charge_c": 1e-15, "read_step_v": 1e-3, "phase_s": 1e-9}


def from_figures(figures):
    """Blocks from the figures that a model bench run printed (name: value)."""
    missing = [name for name in PRINTED if name not in figures]
    if missing:
        raise KeyError(f"the run printed no {', '.join(missing)}")
    gain = {level: 10 ** (figures[name] / 20) for level, name in
            zip(LEVELS_V, ("block_ota_gain_low_db", "block_ota_gain_db", "block_ota_gain_high_db"))}
    fields = {field: figures[name] * SCALE.get(field, 1.0) for name, field in PRINTED.items() if field}
    fields["points"] = int(fields["points"])
    strays = {capacitor: figures[name] * 1e-15 for capacitor, name in STRAYS.items()}
    return Blocks(gain=gain, strays=strays, **fields)
