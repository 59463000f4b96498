#!/bin/bash
# Runs the counter testbench in Icarus and prints its two figures
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root" || exit 1
build=build/logic
log=$build/tb_thermo_counter.log
mkdir -p "$build"
rm -f "$build/tb_thermo_counter" "$log"

if ! iverilog -g2012 -Wall -o "$build/tb_thermo_counter" \
    tests/logic/tb_thermo_counter.sv rtl/thermo_counter.sv; then
  echo "logic: compile failed" >&2
  exit 1
fi

vvp -n "$build/tb_thermo_counter" > "$log" 2>&1
status=$?
grep -E '^(FAIL|UNKNOWN)' "$log"
if [ "$status" -ne 0 ]; then
  echo "logic: simulation exited with status $status, see $log" >&2
  exit 1
fi

# Each figure must appear exactly once as a whole number, or the run counts as failed.
for figure in failures unknown_outputs; do
  lines=$(grep -cE "^$figure = [0-9]+\$" "$log")
  if [ "$lines" -ne 1 ]; then
    echo "logic: '$figure' printed $lines times, see $log" >&2
    exit 1
  fi
done
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$log"
