#!/usr/bin/env bash
# ==============================================================================
# run.sh -- scivane_ctrl through the stock OpenROAD flow on sky130hd
# ==============================================================================
# Usage: flow/run.sh WORK_FOLDER. The flow's results, logs and reports go
# under WORK_FOLDER; config.mk, the SDC and the two hooks are in flow/.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:?usage: flow/run.sh WORK_FOLDER}" && cd "$1" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# one core, beside the sign-off run's simulations
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SCIVANE_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-1}" TMPDIR=/tmp
