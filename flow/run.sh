#!/usr/bin/env bash
# ============================================================================
# run.sh -- the logic of rtl/ through OpenROAD-flow-scripts, ihp-sg13g2, 100 MHz
# ============================================================================
# Usage: flow/run.sh [make target, default: the whole flow]; work in build/flow/.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
: "${FLOW_HOME:?flow: FLOW_HOME is not set: the flow folder of OpenROAD-flow-scripts}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
work="$root/build/flow"
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" PROJECT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" OR_SEED=1 "$@"
