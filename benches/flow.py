#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow.py   clock controller flow, then its timing at each corner
# ----------------------------------------------------------------------
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bakquad import flow  # noqa: E402

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
RUN = "ihp-sg13g2/clkctl/base"
SDC = ROOT / "flow" / "clkctl" / "clkctl.sdc"

# ck carries the generated clocks to clkgen and has no output delay.
CLOCK_OUTPUTS = {"ck"}


class BenchError(RuntimeError):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise BenchError(f"{command[0]} failed with status {status} (see {log})")


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def time_corner(work, corner):
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    env = dict(os.environ,
               CLKCTL_RESULTS=str(work / "results" / RUN),
               CLKCTL_LIBERTY=str(liberty),
               CLKCTL_SDC=str(SDC))
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", "scripts/sta_clkctl.tcl"], log, env)

    timing = flow.corner_timing(read(log))
    loose = sorted(set(timing.unconstrained) - CLOCK_OUTPUTS)
    if loose:
        raise BenchError(f"unconstrained at the {corner} corner: {', '.join(loose)}")
    return timing


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # flow
    run(["bash", "scripts/flow_clkctl.sh", str(work)], work / "flow.log")
    violations = flow.route_violations(read(work / "logs" / RUN / "5_2_route.log"),
                                       read(work / "reports" / RUN / "5_route_drc.rpt"))

    # timing, one corner loaded at a time
    timing = {corner: time_corner(work, corner) for corner in LIBERTY}
    cells = {result.cells for result in timing.values()}
    if len(cells) != 1:
        raise BenchError(f"the corners count different cells: {sorted(cells)}")

    setup = flow.worst({corner: result.setup_slack for corner, result in timing.items()})
    hold = flow.worst({corner: result.hold_slack for corner, result in timing.items()})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    for corner, result in timing.items():
        print(f"setup_slack_{corner}_ns = {result.setup_slack:.4f}")
    for corner, result in timing.items():
        print(f"hold_slack_{corner}_ns = {result.hold_slack:.4f}")
    print(f"cells = {cells.pop()}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, flow.ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
