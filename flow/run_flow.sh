#!/bin/sh
# Stock ORFS run of peak_search
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/peak_search/config.mk
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/peak_search/base
logs=$work/logs/ihp-sg13g2/peak_search/base
export TMPDIR=/tmp

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)

# Run the flow from synthesis to the final report
echo "run_flow: ORFS in $work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "run_flow: flow done in $(( $(date +%s) - start )) s"

# Time the routed design at each corner
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIBERTY=$liberty STA_RESULTS=$results STA_CORNER=$corner \
    STA_SDC=$root/flow/peak_search/constraint.sdc STA_REPORT=$work/sta_$corner.rpt \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
    fail "OpenSTA failed at the $corner corner, see $work/sta_$corner.log"
  grep -E '^(setup|hold)_slack_[a-z]+_ns = ' "$work/sta_$corner.log" > "$work/slack_$corner.txt" ||
    fail "no slack in $work/sta_$corner.log"
  [ "$(wc -l < "$work/slack_$corner.txt")" -eq 2 ] || fail "slack missing at the $corner corner"
done

# Count the detailed router's violations after its last pass
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.json"

cat "$work/slack_slow.txt" "$work/slack_fast.txt"
echo "route_violations = $violations"
echo "flow_seconds = $(( $(date +%s) - start ))"

# CPU of this script and of the tools that it ran
awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15 + $16 + $17) / tick}' /proc/$$/stat
