#!/usr/bin/env bash
set -euo pipefail
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export PROJECT_ROOT=$root
export TMPDIR=/tmp

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow failed" >&2
  exit 1
fi

results=$work/results/sky130hd/cal_ctrl/base
logs=$work/logs/sky130hd/cal_ctrl/base
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) library=$libraries/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) library=$libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  TECH_LEF=$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef \
  SC_LEF=$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef \
  CORNER_LIB=$library RESULTS=$results \
    openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1
done

python3 "$root/flow/flow_figures.py" "$logs/5_2_route.log" "$work/slack_slow.log" "$work/slack_fast.log"
