#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  santos_seq through the stock flow, then slack per corner
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
out=$(mkdir -p "$out" && cd "$out" && pwd)
work=$out/orfs

fail() { echo "error: $*" >&2; exit 1; }

# A corner's Liberty, as the flow's configuration names it
liberty() {
  echo 'print: ; @echo $('"$1"'_LIB_FILES)' \
    | make -s --no-print-directory -f "$root/flow/config.mk" -f - print
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for corner in SLOW FAST; do
  [ -f "$(liberty $corner)" ] || fail "no $corner Liberty: '$(liberty $corner)'"
done

# ---- flow ----
# Yosys's abc hangs with a long TMPDIR.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$out/flow.log" 2>&1); then
  tail -40 "$out/flow.log" >&2
  fail "the flow stopped (log: $out/flow.log)"
fi
echo "flow: $((SECONDS - start)) s wall, log $out/flow.log"

results=$work/results/sky130hd/santos_seq/base
reports=$work/reports/sky130hd/santos_seq/base
logs=$work/logs/sky130hd/santos_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
  [ -f "$file" ] || fail "missing $file"
done

# ---- route violations ----
# The router's last count, checked against the markers in its report.
count=$(grep -o '"detailedroute__route__drc_errors": *[0-9][0-9]*' "$logs/5_2_route.json" | grep -o '[0-9]*$' || true)
[ -n "$count" ] || fail "no detailed-route violation count in $logs/5_2_route.json"
markers=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
[ "$count" -eq "$markers" ] || fail "the router counts $count violations, its report lists $markers"

# ---- slack, one corner at a time ----
number='-?[0-9]+\.[0-9]+'
declare -A slack
for corner in slow fast; do
  report=$out/sta_$corner.txt
  rm -f "$report"
  FLOW_STA_LIB=$(liberty ${corner^^}) FLOW_STA_ODB=$results/6_final.odb FLOW_STA_SPEF=$results/6_final.spef \
  FLOW_STA_SDC=$root/flow/constraint.sdc FLOW_STA_REPORT=$report \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -20 "$out/sta_$corner.log" >&2; fail "timing at $corner stopped (log: $out/sta_$corner.log)"; }
  [ -f "$report" ] || fail "no slack report at $corner"
  for check in setup hold; do
    value=$(grep -E -e "^${check}_slack_ns = $number\$" "$report" | grep -oE -e "$number\$" || true)
    [[ $value =~ ^$number$ ]] || fail "no single $check slack at $corner in $report"
    slack[${check}_$corner]=$value
  done
done

# ---- figures ----
echo "route_violations = $count"
for corner in slow fast; do
  for check in setup hold; do
    echo "${check}_slack_${corner}_ns = ${slack[${check}_$corner]}"
  done
done
