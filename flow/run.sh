#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=${SIGNOFF_DIR:-$PWD/build}/flow
RESULTS=$WORK/results/ihp-sg13g2/sinc3/base
REPORTS=$WORK/reports/ihp-sg13g2/sinc3/base

# STOCK FLOW
# The flow's own lvs target fails as installed, so the run stops at finish.
rm -rf "$WORK"
mkdir -p "$WORK"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" SINC3_FLOW="$PWD/flow" \
  WORK_HOME="$WORK" NUM_CORES=2 finish > "$WORK/flow.log" 2>&1 || {
  tail -n 40 "$WORK/flow.log" >&2
  echo "flow: the stock flow stopped, see $WORK/flow.log" >&2
  exit 1
}

# FIGURES
RESULTS="$RESULTS" REPORTS="$REPORTS" FLOW_HOME="$FLOW_HOME" \
  openroad -exit -no_init -threads 2 flow/report.tcl
