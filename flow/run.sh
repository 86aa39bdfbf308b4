#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
python=${PYTHON:-python3}

# FLOW
# Every run starts empty, so a failed step can never leave older results to be read.
rm -rf "$work"
mkdir -p "$work/timing"
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING
results=$work/results/ihp-sg13g2/trim_reg/base
if ! RESULTS_DIR="$results" TIMING_DIR="$work/timing" SDC_FILE="$root/flow/constraint.sdc" \
    SLOW_LIB_FILE="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib" \
    FAST_LIB_FILE="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; then
  tail -n 20 "$work/timing.log" >&2
  echo "run.sh: timing failed, see $work/timing.log" >&2
  exit 1
fi

# FIGURES
"$python" "$root/flow/flow_report.py" --timing "$work/timing" \
  --route-log "$work/logs/ihp-sg13g2/trim_reg/base/5_2_route.log" \
  --drc "$work/reports/ihp-sg13g2/trim_reg/base/5_route_drc.rpt"
