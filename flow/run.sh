#!/usr/bin/env bash
# sar_ctrl through the OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

# Keep OpenROAD to two threads, because sign-off runs its simulations beside the flow
export NUM_CORES="${NUM_CORES:-2}"

# Start from an empty work area so that no earlier run's results are read
echo "== flow: cleaning $work"
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the final GDS
echo "== flow: synthesis to GDS"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_DIR="$root" WORK_HOME="$work" \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "== flow: the stock flow failed, see $work/flow.log"
    exit 1
  }

# Time the routed block at both corners from its extraction
echo "== flow: timing at the slow and fast corners"
PROJECT_DIR="$root" WORK_HOME="$work" openroad -no_init -exit "$root/flow/report.tcl" \
  > "$work/report.log" 2>&1 || {
    tail -n 40 "$work/report.log"
    echo "== flow: the timing report failed, see $work/report.log"
    exit 1
  }
echo "== flow: done"
