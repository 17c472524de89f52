#!/bin/sh
# Usage: flow/run_flow.sh [RUN_FOLDER]   (default build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
