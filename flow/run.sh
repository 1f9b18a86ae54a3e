#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  stage 1 controller through the stock flow, then re-timed
# ---------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:-build/flow/run}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# the flow's make rules do not see edits to the design's own files
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

flow() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# ===========================================================================
# Synthesis to final report
# ===========================================================================
flow finish

# ===========================================================================
# Routed block at 10 and 20 MS/s
# ===========================================================================
reports="$work/reports/sky130hd/stage1_ctrl/base"
for period in 5.0 2.5; do
  TIMING_PERIOD=$period TIMING_REPORT="$reports/timing_${period}ns.rpt" \
    flow run RUN_SCRIPT="$here/timing.tcl" RUN_LOG_NAME_STEM="timing_${period}ns"
done
