#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    place and route of ravask_cal, with its timing figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
run=sky130hd/ravask_cal/base

# abc stalls on a long TMPDIR or with TERM unset
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

rm -rf "$work/logs/$run" "$work/objects/$run" "$work/reports/$run" "$work/results/$run"
if ! make --no-print-directory -C "${FLOW_HOME:-/opt/orfs/flow}" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

tclsh "$root/scripts/flow_figures.tcl" \
    "$work/reports/$run/6_corner_slack.rpt" "$work/logs/$run/5_2_route.json"
