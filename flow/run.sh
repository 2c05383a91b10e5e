#!/usr/bin/env bash
# calctl: the flow bench
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
root=$PWD
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
cores=${NUM_CORES:-2}
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES="$cores")
mkdir -p "$out"

# each run starts from nothing
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# the flow's make lvs fails as installed: it is not called, and no figure rests on it
start=$(date +%s)
if ! "${flow[@]}" finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log"
  echo "flow: the OpenROAD flow failed (log: $out/flow.log)"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s on $cores threads"

results=$out/results/sky130hd/calctl/base
reports=$out/reports/sky130hd/calctl/base
logs=$out/logs/sky130hd/calctl/base

# one corner a session
corner_args=()
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$key" | sed -n "s/^$key: //p")
  test -n "$liberty" || { echo "flow: no $key in flow/config.mk"; exit 1; }
  if ! RESULTS="$results" LIBERTY="$liberty" CONSTRAINTS="$root/flow/constraint.sdc" \
       openroad -no_init -exit -threads "$cores" flow/corner.tcl > "$out/corner_$corner.log" 2>&1; then
    tail -n 20 "$out/corner_$corner.log"
    echo "flow: reading the routed design at the $corner corner failed"
    exit 1
  fi
  corner_args+=(--corner "$corner=$out/corner_$corner.log")
done

python3 flow/figures.py --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  "${corner_args[@]}"
