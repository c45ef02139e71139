#!/usr/bin/env bash
# ==============================================================================
# run.sh  Stock OpenROAD flow of health_test
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${HEALTH_FLOW_WORK:-$root/build/health_flow}
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

# Start clean, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# One thread, so that CI's CPU budget holds
/usr/bin/time -f "flow_cpu_s = %U %S" -o "$work/time.txt" \
  make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1 || {
  status=$?
  tail -n 40 "$work/flow.log" >&2
  exit "$status"
}
