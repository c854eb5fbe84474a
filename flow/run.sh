#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
: "${PDK_ROOT:?PDK_ROOT is not set}"
openroad=$flow_home/../tools/install/OpenROAD/bin/openroad
yosys=$flow_home/../tools/install/yosys/bin/yosys
orfs=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
  FLOW_HOME="$flow_home" OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" NUM_CORES=2)

# TOOLS AND INPUTS
command -v make >/dev/null || { echo "missing: make" >&2; exit 1; }
for file in "$flow_home/Makefile" "$openroad" "$yosys" "$root/rtl/atril_treg.sv"; do
  [[ -e $file ]] || { echo "missing: $file" >&2; exit 1; }
done

declare -A liberty
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  liberty[$corner]=$("${orfs[@]}" -s "print-$name" | sed -n "s/^$name: *//p")
  [[ -f ${liberty[$corner]} ]] || { echo "missing: $corner Liberty (${liberty[$corner]})" >&2; exit 1; }
done

# FLOW
# Stale results would let make skip stages after a change in this folder, so every run starts clean.
rm -rf "$work"/{logs,objects,reports,results}
"${orfs[@]}" finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }

results=$work/results/sky130hd/atril_treg/base
logs=$work/logs/sky130hd/atril_treg/base
reports=$work/reports/sky130hd/atril_treg/base

# ROUTING VIOLATIONS
[[ -f $reports/5_route_drc.rpt ]] || { echo "missing: detailed route report" >&2; exit 1; }
violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]\+\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[[ $listed == "$violations" ]] || { echo "route log counts $violations violations, report lists $listed" >&2; exit 1; }

# SLACK, ONE CORNER AT A TIME
source "$root/flow/least.sh"
declare -A slacks=([setup]="" [hold]="")
for corner in slow fast; do
  log=$work/slack_$corner.log
  TIMING_LIB=${liberty[$corner]} TIMING_DB=$results/6_final.odb TIMING_SDC=$root/flow/atril_treg.sdc \
    TIMING_SPEF=$results/6_final.spef \
    "$openroad" -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; echo "timing failed at $corner" >&2; exit 1; }
  if grep -Eq '^(\[(WARNING|ERROR)|Warning|Error)' "$log"; then
    cat "$log" >&2
    echo "constraints are not clean at $corner" >&2
    exit 1
  fi

  for name in setup hold; do
    value=$(awk -v name="$name" '$1 == "slack" && $2 == name { print $3 }' "$log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || { echo "no $name slack at $corner" >&2; exit 1; }
    slacks[$name]+=" $value"
  done
done
setup=$(least ${slacks[setup]}) || { echo "no setup slack to compare" >&2; exit 1; }
hold=$(least ${slacks[hold]}) || { echo "no hold slack to compare" >&2; exit 1; }

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
