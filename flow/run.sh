#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# ORFS target, finish by default
target=${1:-finish}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow/run.sh: no OpenROAD-flow-scripts Makefile under FLOW_HOME='${FLOW_HOME:-}'" >&2
    exit 1
fi

# Fresh run folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

# All results, logs and reports stay under WORK_HOME.
status=0
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "$target" > "$work/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed with status $status; its log is $work/flow.log" >&2
    exit "$status"
fi
echo "flow/run.sh: $target done in $work"
