#!/usr/bin/env bash
# Hardens volrin_bist through the stock OpenROAD flow and prints its figures.
set -euo pipefail

root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the process kits}"
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/volrin_bist/base
export VOLRIN_ROOT=$root VOLRIN_SDC=$root/flow/constraint.sdc

# FLOW
rm -rf "$work"
mkdir -p "$work"
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work.log" 2>&1 \
    || { tail -40 "$work.log" >&2; echo "flow failed, see $work.log" >&2; exit 1; }

# ROUTING
drc=$work/reports/sky130hd/volrin_bist/base/5_route_drc.rpt
python3 "$root/flow/figures.py" route "$work/logs/sky130hd/volrin_bist/base/5_2_route.json" "$drc"

# TIMING AT EACH CORNER
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_RESULTS=$results \
        openroad -no_init -exit "$root/flow/report.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; exit 1; }
    python3 "$root/flow/figures.py" timing "$corner" "$work/sta_$corner.log"
done
