#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow on sky130hd, then its corner slacks and routing faults
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-${1:-}}
if [ -z "$run" ]; then
  echo "usage: $0 RUN_DIR (or set SIGNOFF_DIR)" >&2
  exit 2
fi

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Run folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
inputs=$run/inputs
rm -rf "$inputs" "$run/logs" "$run/objects" "$run/reports" "$run/results"
mkdir -p "$inputs"

# We copy the RTL and constraints first, so an edit during the run can't mix two versions.
cp "$root/rtl/trim_sar.sv" "$root"/scripts/flow/{config.mk,trim_sar.sdc,pad_tie.tcl,corner.tcl} "$inputs/"
export FLOW_INPUTS=$inputs

# Yosys's abc can hang under a long TMPDIR. Variables from a calling make (such as
# CORNER) must not reach the flow's own make.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

# Stock flow
design=trim_sar
results=$run/results/sky130hd/$design/base
flow_logs=$run/logs/sky130hd/$design/base
start=$SECONDS
if ! make -C "$run" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$inputs/config.mk" WORK_HOME="$run" NUM_CORES=2 finish \
    > "$run/flow.log" 2>&1 < /dev/null; then
  tail -n 30 "$run/flow.log" >&2
  fail "the stock flow failed, see $run/flow.log"
fi
echo "flow: stock flow took $((SECONDS - start)) s" >&2

for file in "$results/6_final.odb" "$results/6_final.spef" "$flow_logs/5_2_route.json"; do
  [ -s "$file" ] || fail "missing $file"
done

# Corner reports, one corner to a session, with the Liberty that the flow used
: > "$run/figures.txt"
for corner in slow fast; do
  log=$run/sta_$corner.log
  lib=$(make -s -f "$inputs/config.mk" --eval 'print-%: ; @echo $($*)' "print-${corner^^}_LIB_FILES")
  [ -f "$lib" ] || fail "no Liberty for the $corner corner ($lib)"
  if ! CORNER=$corner CORNER_LIB=$lib FLOW_RESULTS=$results \
      openroad -no_init -no_splash -exit -threads 2 "$inputs/corner.tcl" \
      > "$log" 2>&1 < /dev/null; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner failed, see $log"
  fi
  grep -E "^${corner}_(setup|hold)_slack_ns = " "$log" >> "$run/figures.txt" \
    || fail "no slack in $log"
done

# Figures
# violations counts the detailed router's DRC errors and the antenna violations
# (nets) that check_antennas found after routing, both from 5_2_route.json.
python3 - "$run/figures.txt" "$flow_logs/5_2_route.json" <<'EOF' || fail "figures could not be read"
import json
import math
import sys

figures = {}
with open(sys.argv[1]) as file:
    for line in file:
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)

for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        name = f"{corner}_{check}_slack_ns"
        value = figures.get(name)
        if value is None or not math.isfinite(value) or abs(value) > 1e6:
            sys.exit(f"flow: {name} is missing or unbounded (no timed path)")

with open(sys.argv[2]) as file:
    route = json.load(file)
counted = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
for key in counted:
    if not isinstance(route.get(key), int) or route[key] < 0:
        sys.exit(f"flow: {key} is missing from {sys.argv[2]}")
violations = sum(route[key] for key in counted)

setup = min(figures["slow_setup_slack_ns"], figures["fast_setup_slack_ns"])
hold = min(figures["slow_hold_slack_ns"], figures["fast_hold_slack_ns"])
for name, value in figures.items():
    print(f"{name} = {value:.4f}")
print(f"drc_errors = {route[counted[0]]}")
print(f"antenna_nets = {route[counted[1]]}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {violations}")
EOF
