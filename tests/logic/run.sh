#!/bin/bash
# Runs the logic testbenches in Icarus and prints their two figures, summed
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
build=build/logic
mkdir -p "$build"

failures=0
unknown_outputs=0

# The committed curvature constant must be the one its generator makes today.
header=$build/thermo_curvature.svh
rm -f "$header"
if ! python3 benches/measure.py curvature-rtl benches/curvature.txt --out "$header" > /dev/null; then
  echo "logic: curvature constant could not be generated" >&2
  exit 1
fi
if ! cmp -s "$header" rtl/thermo_curvature.svh; then
  echo "FAIL: rtl/thermo_curvature.svh differs from benches/curvature.txt, run make curvature-rtl"
  failures=$((failures + 1))
fi

run_bench() {
  local bench=$1
  shift
  local image=$build/$bench log=$build/$bench.log
  rm -f "$image" "$log"

  if ! iverilog -g2012 -Wall -I rtl -I tests/logic -o "$image" "tests/logic/$bench.sv" "$@"; then
    echo "logic: $bench does not compile" >&2
    return 1
  fi

  vvp -n "$image" > "$log" 2>&1
  local status=$?
  grep -E '^(FAIL|UNKNOWN)' "$log"
  if [ "$status" -ne 0 ]; then
    echo "logic: $bench exited with status $status, see $log" >&2
    return 1
  fi

  # Each figure must appear exactly once as a whole number, or the run counts as failed.
  local figure lines value
  for figure in failures unknown_outputs; do
    lines=$(grep -cE "^$figure = [0-9]+\$" "$log")
    if [ "$lines" -ne 1 ]; then
      echo "logic: $bench printed '$figure' $lines times, see $log" >&2
      return 1
    fi
    value=$(sed -nE "s/^$figure = ([0-9]+)\$/\1/p" "$log")
    eval "$figure=\$(($figure + value))"
  done
}

run_bench tb_thermo_counter rtl/thermo_counter.sv || exit 1
run_bench tb_thermo_digital rtl/thermo_digital.sv rtl/thermo_convert.sv rtl/thermo_counter.sv || exit 1

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
