#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
netlist=$root/build/ctrl/strumdac_ctrl.v

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: no stock flow under FLOW_HOME ('${FLOW_HOME:-}')" >&2
    exit 1
fi
if [ ! -s "$netlist" ]; then
    echo "flow: $netlist is missing (make ctrl)" >&2
    exit 1
fi

# every run starts empty, so no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# make runs here, so that nothing is written under FLOW_HOME
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

if ! "${flow[@]}" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# the run target pipes through tee and loses the status, so the figures script checks the report
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report > report.log 2>&1 || true

cd "$root"
python3 -m measure.flow "$work"
