#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

fail() {
  echo "flow: $*" >&2
  exit 1
}

setting() {
  "${orfs[@]}" "print-$1" | sed -n "s|^$1: ||p"
}

# FLOW
# Every run starts empty, because make would keep stages older than an RTL or SDC change.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
if ! "${orfs[@]}" > flow.log 2>&1; then
  tail -n 20 flow.log >&2
  fail "OpenROAD flow failed, see $work/flow.log"
fi
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
  [[ -s "$file" ]] || fail "missing $file"
done

# ROUTE VIOLATIONS
violations=$(sed -n 's/^\s*"detailedroute__route__drc_errors": \([0-9]\+\),\?$/\1/p' "$logs/5_2_route.json")
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no detailed route violation count in $logs/5_2_route.json"
figures=("route_violations = $violations")

# SLACK AT EACH CORNER
# OpenSTA reads one corner's Liberty at a time, as sign-off does.
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  [[ -s "$liberty" ]] || fail "no Liberty for the $corner corner"
  report=$work/slack_$corner.log
  if ! LIBERTY=$liberty RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > "$report" 2>&1; then
    cat "$report" >&2
    fail "timing at the $corner corner failed"
  fi
  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack = //p" "$report")
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $check slack at the $corner corner"
    awk -v slack="$value" 'BEGIN { exit !(slack > -100 && slack < 100) }' \
      || fail "$check slack $value at the $corner corner has no timed path"
    figures+=("$(printf '%s_slack_%s_ns = %.4f' "$check" "$corner" "$value")")
  done
done

printf '%s\n' "${figures[@]}"
