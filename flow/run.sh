#!/bin/sh
set -eu
[ $# -eq 1 ] || { echo "usage: flow/run.sh FOLDER" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is unset}"
: "${PDK_ROOT:?PDK_ROOT is unset}"
source=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# One thread for every tool, so that the flow never takes more than one core.
make -C "$FLOW_HOME" DESIGN_CONFIG="$source/config.mk" WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log" >&2
  exit 1
}
