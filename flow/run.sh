#!/usr/bin/env bash
# ============================================================================
# run.sh  controller through the stock OpenROAD flow
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)

# abc can stall without a writable TMPDIR and a TERM.
export TMPDIR=${TMPDIR:-/tmp} TERM=dumb

export WORK_HOME=$work
export RESULTS_DIR=$work/results
export LOG_DIR=$work/logs
export REPORTS_DIR=$work/reports
export OBJECTS_DIR=$work/objects

# A result left from an earlier run must never be reported.
rm -rf "$RESULTS_DIR" "$LOG_DIR" "$REPORTS_DIR" "$OBJECTS_DIR"
rm -f "$work/flow.log" "$work/report.log" "$work/livetherm_ctrl.cdl"

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

place_and_route() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$WORK_HOME" RESULTS_DIR="$RESULTS_DIR" LOG_DIR="$LOG_DIR" \
    REPORTS_DIR="$REPORTS_DIR" OBJECTS_DIR="$OBJECTS_DIR" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "ORFS failed, see $work/flow.log"
    return 1
  }
}

routed_figures() {
  openroad -no_init -no_splash -exit -threads 2 -log "$work/report.log" \
    "$root/flow/report.tcl" > /dev/null 2>&1 || {
    tail -n 20 "$work/report.log"
    echo "the report failed, see $work/report.log"
    return 1
  }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

TIMEFORMAT="flow time %0R s wall, %0U s user, %0S s system on 2 threads"
time { place_and_route && routed_figures; } || exit 1

grep -E '^(setup_slack_ns|hold_slack_ns|route_violations) = |^(core area|standard cells|cdl) ' \
  "$work/report.log"
