#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow_clkctl.sh   clock controller through ORFS to a routed block
# ----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

export PROJECT_ROOT=$PWD
export TMPDIR=/tmp
work=${1:-build/flow}
target=${2:-finish}

mkdir -p "$work"
work=$(cd "$work" && pwd)

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$PROJECT_ROOT/flow/clkctl/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "$target"
