#!/bin/bash
# lonsac_ctrl through the OpenROAD flow scripts to the final GDS, in build/flow or the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
rm -rf "$work"
mkdir -p "$work"

# The flow's make lvs is left out: it fails as installed, because KLayout can't read the resistors
# of value 'short' in the platform's netlist of the conb_1 tie cell.
TMPDIR=/tmp make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" LONSAC_ROOT="$root" NUM_CORES=2 finish
