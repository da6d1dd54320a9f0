#!/bin/bash
# Stock flow for sar_controller

set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
: "${FLOW_HOME:?names no OpenROAD flow}"

# Start from an empty work area
echo "flow: clearing $work"
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the final GDS
echo "flow: $FLOW_HOME/Makefile into $work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish drc
