#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
mkdir -p "$work/home"

# the flow runs inside the work folder, because extraction leaves scratch files in the current one
cd "$work"
env HOME="$work/home" TMPDIR=/tmp \
    make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    all drc > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
}

echo "flow: $work/results/sky130hd/ctrl/base/6_final.v"
