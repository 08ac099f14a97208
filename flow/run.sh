#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# yosys-abc hangs under a long TMPDIR where TERM is unset
export TMPDIR=/tmp

work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
log=$work/run.log

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2: '$1' is not a number"
  echo "$1"
}

# a fresh run every time, so that no step is skipped on old results
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"
: > "$log"

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" >> "$log" 2>&1 \
  || fail "the flow failed, see $log"

for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -s $results/$file ]] || fail "$results/$file is missing"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "$reports/5_route_drc.rpt is missing"

# one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$liberty RESULTS=$results OUTPUT=$work/timing/$corner.txt \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/timing/$corner.log"
done

RESULTS=$results OUTPUT=$work/timing/antenna.txt REPORT=$work/timing/antenna.rpt \
  openroad -exit -no_init "$root/flow/antenna.tcl" > "$work/timing/antenna.log" 2>&1 \
  || fail "the antenna check failed, see $work/timing/antenna.log"

slack() {
  local setup hold
  setup=$(awk '$1 == "max" { print $2 }' "$work/timing/$1.txt")
  hold=$(awk '$1 == "min" { print $2 }' "$work/timing/$1.txt")
  setup=$(number "$setup" "setup slack at $1")
  hold=$(number "$hold" "hold slack at $1")
  awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.3f\n", (a < b) ? a : b }'
}

slow=$(slack slow)
fast=$(slack fast)
drc=$(grep -c '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt" || true)
drc=$(number "$drc" "routing violations")
antenna=$(number "$(cat "$work/timing/antenna.txt")" "antenna violations")

echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "violations = $((drc + antenna))"
