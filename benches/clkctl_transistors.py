#!/usr/bin/env python3
# ----------------------------------------------------------------------
# clkctl_transistors.py   clock controller as kit-cell transistors
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bakquad import bench, clock_check, deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "clkctl" / "clkctl.sp"

PERIOD = 1 / deck.MASTER_HZ
SEQUENCE = clock_check.Sequence(period=PERIOD, reset_release=300e-9, speed_up=2.0123e-6, speed_down=7.0311e-6)
STOP = 11e-6

DECK = """\
* clock controller, kit cells at transistor level
.include "{header}"
.include "{cells}"
.include "{netlist}"

* supply, master clock through 50 ohm with 1 ns edges
vdd    vdd    0      {{vdd}}
vclk   clksrc 0      pulse(0 {{vdd}} {delay:.6e} 1n 1n {width:.6e} {period:.6e})
rclk   clksrc clk    50
* wire to the cells' clock inputs; with none the step on clk went under
* the timestep limit at 85 C
cwclk  clk    0      10f

* reset, then speed up and down, through 1 kohm
vrst   rstsrc 0      pwl(0 0 {release:.6e} 0 {release_end:.6e} {{vdd}})
rrst   rstsrc rst_n  1k
vspd   spdsrc 0      pwl(0 0 {up:.6e} 0 {up_end:.6e} {{vdd}} {down:.6e} {{vdd}} {down_end:.6e} 0)
rspd   spdsrc speed  1k

xdut   clk rst_n speed ck full fullb vdd 0 clkctl

* loads: the kit buffers that drive the filter
xbck    ckbuf    ck    vdd 0 sg13g2_buf_2
xbfull  fullbuf  full  vdd 0 sg13g2_buf_2
xbfullb fullbbuf fullb vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.tran 0.1n {stop:.6e} 0 2n
.control
set num_threads=1
save v(ck) v(full) v(fullb)
run
rusage totiter tranpoints
wrdata wave.txt v(ck) v(full) v(fullb)
.endc
.end
"""


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise deck.RunError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise deck.RunError(f"{path} is missing")
    return path


if not NETLIST.is_file():
    raise deck.RunError(f"{NETLIST} is missing: run make clkctl")

header = os.environ.get("SIGNOFF_HEADER")
if not header:
    raise deck.RunError("SIGNOFF_HEADER must name the models")
vdd, folder = float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"])

text = DECK.format(header=header, cells=cell_library(), netlist=NETLIST, period=PERIOD, delay=PERIOD / 4,
                   width=PERIOD / 2 - 1e-9, release=SEQUENCE.reset_release, release_end=SEQUENCE.reset_release + 1e-9,
                   up=SEQUENCE.speed_up, up_end=SEQUENCE.speed_up + 1e-9,
                   down=SEQUENCE.speed_down, down_end=SEQUENCE.speed_down + 1e-9, stop=STOP)

start = deck.child_cpu()
deck.ngspice(text, folder / "clkctl")
t, (ck, full, fullb) = deck.read_wrdata(folder / "clkctl" / "wave.txt", 3)

result = clock_check.check(t, ck, full, fullb, vdd, SEQUENCE)
for failure in result.failures:
    print(f"clkctl: {failure}")
bench.report(**result.figures, cpu_s=deck.child_cpu() - start)
