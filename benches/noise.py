#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py   passband output noise from .noise of each held phase
# ----------------------------------------------------------------------
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, deck, loop, noise  # noqa: E402
from scripts import stability_deck  # noqa: E402

SOURCES = {"integrator": Path("circuits/integrator.sp"), "damped": Path("circuits/damped.sp")}
PHASES = ("phase1", "phase2")
# The bias noise reaches each OTA through its current sources and is
# counted with both, as if the two were not correlated.
OWNERS = ("xdut.xota", "xbias")
KTC_GROUPS = {"C1a C1b": "ktc_c1_uvrms", "CP": "ktc_cp_uvrms", "CA": "ktc_ca_uvrms", "Cb Ce": "ktc_cbce_uvrms"}

# The flicker fit stays well inside the loop bandwidth at both biases.
FIT_TOP_HZ = {0: 300e3, 1: 1e6}

# Poly resistor of the bias core, checked against 4kTR
RPPD = "xr nr 0 0 rppd w=0.5u l=38u b=0"
RPPD_CURRENT = 5e-6
RPPD_TOLERANCE = 0.03

ESTIMATE = "# estimate from .noise of the held phases and the sampled-data transfer"

DECK = """\
* noise of {name}
.include "{header}"
.include "{netlist}"
.param speed = {speed}

""" + stability_deck.SUPPLIES + """{cells}
* {name}
{phases}xdut {ports} {cell}_noise

* OTA noise referred to a source at its non-inverting input
vnin   inp    agnd   dc 0 ac 1

* The 1 Mohm DC path of the stability decks holds the operating point.
* It is kept silent, since its noise would swamp the summing node below
* 20 kHz and is no part of the circuit.
rdc    y      s      1meg noisy=0
.nodeset v(y)=0.35 v(s)=0.35
{load}
.option method=gear reltol=1e-4 rshunt=1e12
.control
op
let offset = v(y) - v(agnd)
echo "output_offset_v = $&offset"
noise v(s) vnin dec 20 100 1e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
"""

RESISTOR_DECK = """\
* thermal noise of the bias rppd
.include "{header}"
.include "{netlist}"
inr    0      nr     dc {current} ac 1
{resistor}
.control
op
let ohms = v(nr) / {current}
echo "rppd_ohms = $&ohms"
noise v(nr) inr dec 5 1k 1meg
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
"""


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def noise_cell(path, cell):
    """The held cell of the stability decks, with its OTA's non-inverting
    input brought out on a new last port ota_inp."""
    text = stability_deck.open_cell(path, cell)
    text = re.sub(rf"(?m)^(\.subckt {cell})_open(.*)$", rf"\1_noise\2 ota_inp", text, count=1)
    text, count = re.subn(r"(?m)^(xota\s+)\S+", r"\1ota_inp", text)
    if count != 1:
        raise deck.RunError(f"no OTA instance in {path}")
    return text.replace(f".ends {cell}_open", f".ends {cell}_noise")


def phase_deck(cell, state, header, netlist, speed, cells):
    names = ["p1", "p1e", "p2", "p2e"]
    levels = stability_deck.STATES[state]
    phases = "".join(f"v{net} {net} 0 {{{level}*vdd}}\nv{net}b {net}b 0 {{{1 - level}*vdd}}\n" for net, level in zip(names, levels))
    phase_nets = " ".join(f"{name} {name}b" for name in names)
    middle = "agnd agnd" if cell == "integrator" else "agnd"
    ports = f"vin agnd y {middle} vbp vbn full fullb {phase_nets} vdd 0 y s inp"
    load = "".join(stability_deck.LOADS[cell].get(key, "") for key in ("all", state))
    return DECK.format(name=f"{cell}_{state}", header=header, netlist=netlist, speed=speed, cells=cells,
                       phases=phases, ports=ports, cell=cell, load=load)


def run_phase(cell, state, folder, speed, cells):
    """OTA noise of one held phase: input-referred white (V^2/Hz), flicker
    K (V^2) and the loop's noise bandwidth (Hz)."""
    work = folder / f"{cell}_{state}"
    log = deck.ngspice(phase_deck(cell, state, *deck.signoff_files(), speed, cells), work)
    if re.search(r"(?i)\bklu\b", log):
        raise deck.RunError(f"{cell}_{state}: ngspice used KLU, which breaks .noise")
    offset = re.search(r"output_offset_v = (\S+)", log)
    if not offset or abs(float(offset[1])) > loop.MAX_OFFSET_V:
        raise deck.RunError(f"{cell}_{state}: the OTA output is not held near agnd at the operating point")
    freq, spectra = noise.read_noise(work / "noise.raw")
    return noise.ota_noise(freq, spectra, OWNERS, FIT_TOP_HZ[speed])


def check_resistor(folder, kelvin):
    """Ratio of the rppd's white .noise density to 4kTR at its own resistance."""
    work = folder / "rppd"
    header, netlist = deck.signoff_files()
    text = RESISTOR_DECK.format(header=header, netlist=netlist, current=RPPD_CURRENT, resistor=RPPD)
    log = deck.ngspice(text, work)
    ohms = re.search(r"rppd_ohms = (\S+)", log)
    if not ohms or not float(ohms[1]) > 0:
        raise deck.RunError("rppd: no resistance was printed")
    # The rppd's body flicker rises below 100 kHz with its bias current, so
    # only the white part of the fit is compared.
    freq, spectra = noise.read_noise(work / "noise.raw")
    white, _ = noise.fit_flicker(freq, spectra["onoise_spectrum"] ** 2)
    return float(ohms[1]), noise.thermal_ratio(np.sqrt(white), float(ohms[1]), kelvin)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
speed, _, folder = bench.environment()
if "SIGNOFF_TEMP" not in os.environ:
    raise deck.RunError("SIGNOFF_TEMP is not set: run this bench through signoff")
kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
fclk = deck.filter_clock(speed)
caps = noise.drawn_caps()

# poly resistors must be seen to make noise in .noise
ohms, ratio = check_resistor(folder, kelvin)
bench.report(rppd_ohms=ohms, rppd_noise_ratio=ratio)
if abs(ratio - 1) > RPPD_TOLERANCE:
    raise SystemExit(f"noise: the rppd's .noise density is {ratio:.3f} of 4kTR, outside {RPPD_TOLERANCE:.0%}")

# OTA noise in each held phase
cells = "".join(noise_cell(path, cell) for cell, path in SOURCES.items())
ota = {}
for cell, which, label in (("integrator", "X", "ota1"), ("damped", "Y", "ota2")):
    held = [run_phase(cell, state, folder, speed, cells) for state in PHASES]
    white = float(np.mean([result[0] for result in held]))
    flicker = float(np.mean([result[1] for result in held]))
    sampled = [result[0] * result[2] for result in held]
    ota[which] = (flicker, sampled)
    bench.report(**{f"{label}_white_nv": np.sqrt(white) * 1e9, f"{label}_corner_khz": flicker / white / 1e3})
    for state, result, variance in zip(PHASES, held, sampled):
        bench.report(**{f"{label}_{state}_bandwidth_mhz": result[2] / 1e6, f"{label}_{state}_sample_uv": np.sqrt(variance) * 1e6})

# sampled-data transfer to vout, integrated over the passband
freq = noise.band_grid(fclk)
samples = noise.ktc_psd(freq, fclk, caps, kelvin)
ktc = sum(samples.values())
ota1 = noise.ota_psd(freq, fclk, caps, "X", ota["X"][1], ota["X"][0])
ota2 = noise.ota_psd(freq, fclk, caps, "Y", ota["Y"][1], ota["Y"][0])
ota1_flicker = noise.ota_psd(freq, fclk, caps, "X", (0.0, 0.0), ota["X"][0])
bench.report(band_khz=noise.passband(fclk) / 1e3, ota1_white_gain=noise.white_gain(caps, "X"))
figures = {"output_uvrms": ktc + ota1 + ota2, "ktc_uvrms": ktc, "ota1_uvrms": ota1, "ota2_uvrms": ota2,
           "ota1_flicker_uvrms": ota1_flicker}
for start, name in KTC_GROUPS.items():
    figures[name] = sum(psd for sample, psd in samples.items() if sample.startswith(start))
for name, psd in figures.items():
    print(ESTIMATE)
    bench.report(**{name: noise.rms(freq, psd) * 1e6})

used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
bench.report(cpu_s=sum(usage.ru_utime + usage.ru_stime for usage in used))
