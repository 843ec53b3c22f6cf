#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

rm -rf "$work"
mkdir -p "$work"

# Make runs inside the work folder, because some steps write files into their working folder.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi
