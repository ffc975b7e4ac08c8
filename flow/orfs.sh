#!/bin/sh
# Run the test logic through the stock ORFS flow into build/flow; run from the project root.
set -eu

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work="$root/build/flow"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# each run starts clean, so the reports are this run's own
rm -rf "$work"
mkdir -p "$work"

# The flow's lvs target fails as installed, so we stop at the final report.
make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    exit 1
}
