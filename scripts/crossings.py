#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py   shortest block benches at the corner crossings
# ----------------------------------------------------------------------
import argparse
import resource
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
BENCHES = ["startup", "ota_ac", "clkgen", "balance", "supply", "clkctl_transistors"]
NEEDED = ["build/clkctl/clkctl.sp", "build/clkctl/clkctl_cosim.sp"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs each block's shortest bench at the crossings.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", default="2")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args(argv)

    missing = [path for path in NEEDED if not Path(path).is_file()]
    if missing:
        print(f"crossings: {', '.join(missing)} missing: run make all first", file=sys.stderr)
        return 1

    out = Path(args.out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    # every row at its own corners, judged by signoff
    command = ["signoff", "sim", CONFIG, *args.benches, "--samples", "0", "-j", args.jobs, "--out", str(out / "runs")]
    with open(out / "sim.log", "w") as log:
        print(" ".join(command), file=log, flush=True)
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(done.stdout)
    print(done.stdout, end="")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    table = out / "runs" / "spec" / "table.md"
    if not table.is_file():
        print(f"crossings: signoff left no {table}", file=sys.stderr)
        return 1
    shutil.copy(table, out / "table.md")
    shutil.copy(out / "runs" / "spec" / "values.csv", out / "values.csv")
    with open(out / "table.md", "a") as handle:
        handle.write(f"\nCommand: {' '.join(command)}\nExit status {done.returncode}, {cpu:.0f} CPU seconds.\n")

    print(f"crossings: exit status {done.returncode}, {cpu:.0f} CPU seconds, table in {out / 'table.md'}")
    return 1 if done.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
