#!/bin/sh
# ------------------------------------------------------------------------------
# decimator_flow.sh    Stock OpenROAD flow of the sinc3 decimator
# ------------------------------------------------------------------------------

set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_HOME" >&2
    exit 2
fi

PROJECT_ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$1"
WORK_HOME=$(cd "$1" && pwd)
export PROJECT_ROOT FLOW_HOME WORK_HOME

# A fresh start every time, because make would keep stale results of an older RTL
rm -rf "$WORK_HOME/logs" "$WORK_HOME/objects" "$WORK_HOME/reports" "$WORK_HOME/results"

make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" NUM_CORES=2 finish
