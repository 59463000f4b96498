#!/usr/bin/env bash
# Conversion logic through the stock OpenROAD flow, with its route and slack figures
set -euo pipefail

# Final violation count of the detailed router. The log's last count must agree with
# the entries of the router's report, which is empty when the route is clean.
route_violations() {
  local log=$1 report=$2 count listed
  if [[ ! -f $log || ! -f $report ]]; then
    echo "missing router log or report: $log $report" >&2
    return 1
  fi
  count=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$log" | tail -n 1)
  if [[ -z $count ]]; then
    echo "no violation count in $log" >&2
    return 1
  fi
  listed=$(grep -c '^violation type:' "$report" || true)
  if ((listed != count)); then
    echo "$log counts $count violations, $report lists $listed" >&2
    return 1
  fi
  echo "$count"
}

# Worst of one kind of slack (setup, hold or count) over the corners' timing logs
worst_slack() {
  local kind=$1 log value worst=""
  shift
  for log in "$@"; do
    value=$(sed -n "s/^$kind slack \(-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*\) ns\$/\1/p" "$log" 2>/dev/null || true)
    if [[ -z $value || $value == *$'\n'* ]]; then
      echo "no single $kind slack in $log" >&2
      return 1
    fi
    if [[ -z $worst ]] || awk -v a="$value" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
      worst=$value
    fi
  done
  if [[ -z $worst ]]; then
    echo "no timing logs for $kind slack" >&2
    return 1
  fi
  echo "$worst"
}

# The stock flow on this design; root and out come from main.
flow() {
  (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES="$(nproc)" "$@")
}

# One of the flow's settings, as its Makefile resolves it
setting() {
  local value
  value=$(flow -s "print-$1" | sed -n "s/^$1: //p")
  if [[ -z $value ]]; then
    echo "flow: $1 is not set" >&2
    return 1
  fi
  echo "$value"
}

main() {
  local root out start
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
  out=${1:-${SIGNOFF_DIR:-}}
  if [[ -z $out ]]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER (or set SIGNOFF_DIR)" >&2
    return 2
  fi
  : "${FLOW_HOME:?FLOW_HOME is not set}"
  : "${PDK_ROOT:?PDK_ROOT is not set}"
  mkdir -p "$out"
  out=$(cd "$out" && pwd)

  # Yosys's abc hangs on a long TMPDIR or with TERM unset.
  TMPDIR=$(mktemp -d /tmp/flow.XXXXXX)
  export TMPDIR
  trap 'rm -rf "$TMPDIR"' EXIT
  export TERM=${TERM:-dumb}

  # Spinning OpenMP threads slow global placement twentyfold while other benches
  # hold the cores, so idle threads sleep.
  export OMP_WAIT_POLICY=passive

  local results reports logs sdc
  results=$(setting RESULTS_DIR)
  reports=$(setting REPORTS_DIR)
  logs=$(setting LOG_DIR)
  sdc=$(setting SDC_FILE)

  # flow
  start=$(date +%s)
  echo "flow: running in $out"
  if ! flow >"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: make failed, see $out/flow.log" >&2
    return 1
  fi
  echo "flow: routed in $(($(date +%s) - start)) s"
  for file in 6_final.odb 6_final.spef 6_final.gds; do
    if [[ ! -s $results/$file ]]; then
      echo "flow: $results/$file is missing" >&2
      return 1
    fi
  done

  # Warnings go to the log once for each kind, with a count and without equals signs,
  # which would read as figures. Those of the image writer are left out.
  grep -h '^\[WARNING' "$logs"/*.log | grep -v 'WARNING GUI-' |
    awk '{ count[$2]++; if (!($2 in first)) first[$2] = $0 }
      END { for (id in count) printf "%6d x %s\n", count[id], first[id] }' |
    sort -rn | tr '=' ':' || true

  # timing, one corner at a time, with the flow's own Liberty for each
  local corner liberty
  for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_SDC=$sdc \
      FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$out/timing_$corner.log" 2>&1; then
      tail -n 20 "$out/timing_$corner.log" >&2
      echo "flow: timing at $corner failed, see $out/timing_$corner.log" >&2
      return 1
    fi
    echo "$corner: $(basename "$liberty")"
    grep -E '^(setup|hold|count) slack ' "$out/timing_$corner.log" | sed "s/^/$corner: /"
  done
  grep -m 1 '^core ' "$out/timing_slow.log" || { echo "flow: no area in the timing log" >&2; return 1; }

  # figures
  local violations setup hold count
  violations=$(route_violations "$logs/5_2_route.log" "$reports/5_route_drc.rpt")
  setup=$(worst_slack setup "$out/timing_slow.log" "$out/timing_fast.log")
  hold=$(worst_slack hold "$out/timing_slow.log" "$out/timing_fast.log")
  count=$(worst_slack count "$out/timing_slow.log" "$out/timing_fast.log")
  echo "flow: done in $(($(date +%s) - start)) s"
  echo "route_violations = $violations"
  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "count_path_slack_ns = $count"
}

# Sourced by the tests for its functions alone
if ! (return 0 2>/dev/null); then
  main "$@"
fi
