#!/usr/bin/env bash
# Calibration logic through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
log=$work/flow.log
cores=${FLOW_CORES:-2}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# abc can hang under a long TMPDIR
export TMPDIR=/tmp

# Keep a calling make's options and variables out of the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow
echo "flow: sky130hd flow on $cores threads, log in build/flow/flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seldro_cal.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$log" 2>&1; then
  echo "flow: the flow stopped, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read the final reports
python3 -m seldro.flow_report "$work"
