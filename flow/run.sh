#!/bin/sh
# ============================================================================
# run.sh   logic through the kit's stock ORFS flow to routing
# ============================================================================
set -eu
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}

# Every run starts from the RTL, so nothing of an earlier run is reused.
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# Yosys's abc hangs with TERM unset or a long TMPDIR.
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"

# The flow's lvs target fails as installed, so the run stops at routing.
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route
