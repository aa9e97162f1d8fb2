#!/usr/bin/env bash
# ==============================================================================
# run.sh -- trim decoder through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
results=$work/results/ihp-sg13g2/trim_decoder/base
logs=$work/logs/ihp-sg13g2/trim_decoder/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" NUM_CORES=3)

# place and route from an empty folder
rm -rf "$work"
mkdir -p "$work"
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow stopped, see $work/flow.log" >&2
  exit 1
fi

# routed slack, one corner at a time
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  library=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
  TIMING_LIB=$library TIMING_NETLIST=$results/6_final.v TIMING_TOP=trim_decoder \
  TIMING_SDC=flow/trim_decoder.sdc TIMING_SPEF=$results/6_final.spef \
    sta -no_init -no_splash -exit flow/timing.tcl > "$work/timing_$corner.log"
done

python3 flow/figures.py "$logs/5_2_route.json" "$logs/6_report.json" \
  "$work/timing_slow.log" "$work/timing_fast.log"
