#!/usr/bin/env bash
# Sequencer layout: the stock OpenROAD flow, then the platform's KLayout DRC, in the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:?usage: flow/run.sh BUILD_DIR}"
work=$(cd "$1" && pwd)

# Some steps write into the current folder, so the flow runs inside its own.
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" finish
"${orfs[@]}" drc
