#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh  sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "error: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi
for tool in yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc can hang with a long TMPDIR and no terminal.
export TMPDIR=/tmp
export PROJECT_ROOT=$root

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1; then
    tail -40 flow.log >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Corners
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 run RUN_SCRIPT="$root/flow/corners.tcl" \
        RUN_LOG_NAME_STEM=corners > corners.log 2>&1; then
    tail -20 corners.log >&2
    echo "error: the corner report failed, see $work/corners.log" >&2
    exit 1
fi

cd "$root"
python3 -m readout.flow_report "$work"
