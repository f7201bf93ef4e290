#!/usr/bin/env bash
# ------------------------------------------------------------------
# logic_bench.sh   clkctl Icarus bench and reset test
# ------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# compile and run one bench, leaving its log
run_bench() {
  local name=$1
  rm -f "$work/$name.vvp" "$work/$name.log"
  if ! iverilog -g2012 -o "$work/$name.vvp" rtl/clkctl.sv "tb/$name.sv" >"$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "logic_bench: $name did not compile" >&2
    return 1
  fi
  if ! vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1; then
    echo "logic_bench: $name did not run" >&2
    return 1
  fi
}

# exactly one "key = integer" line, or nothing
figure() {
  local key=$1 log=$2
  local values
  values=$(sed -n "s/^$key = \([0-9][0-9]*\)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] && printf '%s\n' "$values"
}

status=0
run_bench clkctl_tb    || status=1
run_bench clkctl_reset || status=1
[ $status -eq 0 ] || exit 1

bench_failures=$(figure failures "$work/clkctl_tb.log")
bench_checks=$(figure checks "$work/clkctl_tb.log")
reset_failures=$(figure reset_failures "$work/clkctl_reset.log")
reset_samples=$(figure samples "$work/clkctl_reset.log")
unknown=$(figure unknown_outputs "$work/clkctl_reset.log")

for value in "$bench_failures" "$bench_checks" "$reset_failures" "$reset_samples" "$unknown"; do
  if [ -z "$value" ]; then
    echo "logic_bench: a bench printed no parseable result (see $work)" >&2
    exit 1
  fi
done

# a bench that checked nothing has not run
if [ "$bench_checks" -eq 0 ] || [ "$reset_samples" -eq 0 ]; then
  echo "logic_bench: a bench made no checks" >&2
  exit 1
fi

echo "failures = $((bench_failures + reset_failures))"
echo "unknown_outputs = $unknown"

# CPU seconds of the compiles and runs (user and system of the children)
# Read in this shell, since a command substitution would count its own.
times >"$work/times.txt"
echo "cpu_s = $(tail -n 1 "$work/times.txt" | awk '{split($1, u, "m"); split($2, s, "m"); printf "%.3f", u[1] * 60 + u[2] + s[1] * 60 + s[2]}')"
