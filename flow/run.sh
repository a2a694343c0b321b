#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER] [TARGET]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
target=${2:-finish}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

if [ ! -f "$root/build/cal_fsm/cal_fsm.v" ]; then
    echo "missing build/cal_fsm/cal_fsm.v: run make fsm first" >&2
    exit 1
fi

mkdir -p "$work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$target"
