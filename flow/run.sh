#!/usr/bin/env bash
# lissar_ctrl through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

# Run from the work folder, so the flow writes nothing in its own tree or in the sources
cd "$work"
echo "flow: lissar_ctrl in $work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish
