#!/bin/bash
# ----------------------------------------------------------------------
# fault_model.sh   model figures that a planted circuit fault moves
# ----------------------------------------------------------------------
# Usage: scripts/fault_model.sh PATCH [SPEED]   (SPEED 0 or 1, default 1)
# Runs the model's block benches and the model at the three corners on
# the schematic, once on the project as it is and once on a copy of its
# tracked files with PATCH applied, and writes both tables and their
# comparison to build/fault-model/. The schematic stands for the drawn
# integrator in both runs, because the copy's layout no longer matches
# its patched schematic.
set -euo pipefail
patch=$(realpath "$1")
speed=${2:-1}
out=build/fault-model
rm -rf "$out"
mkdir -p "$out/copy"

run() {  # folder name
    (cd "$1" && make --no-print-directory clkctl > /dev/null &&
     signoff sim signoff/bakquad.toml model_blocks --corner tt,slow_cold,fast_hot --at speed="$speed" \
         --samples 0 --schematic -j 3 --out "$2" > "$2.log" 2>&1) ||
        { echo "fault_model: the model_blocks runs failed in $1; see $2.log" >&2; exit 1; }
    python3 scripts/model_report.py "$2" --speed "$speed" > /dev/null
}

run . "$PWD/$out/plain"
git ls-files -z | xargs -0 cp --parents -t "$out/copy"
(cd "$out/copy" && patch -p1 --quiet < "$patch")
run "$out/copy" "$PWD/$out/patched"
python3 scripts/model_report.py "$out/patched" --speed "$speed" --against "$out/plain" --fault "$(basename "$patch")"
