#!/usr/bin/env bash
# ----------------------------------------------------------------
# run.sh : stock OpenROAD flow on pincyc_seq
# ----------------------------------------------------------------
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 finish
