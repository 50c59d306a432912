#!/usr/bin/env bash
# ============================================================================
# run.sh -- the logic through OpenROAD-flow-scripts, ihp-sg13g2
# ============================================================================
# flow/run.sh lane|logic [make targets]; FLOW_WORK and NUM_CORES from the environment.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")

: "${FLOW_HOME:?flow: FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }

case "${1:-}" in
  lane)  config="$here/lane.mk" ;;
  logic) config="$here/config.mk" ;;
  *)     echo "flow: first argument lane or logic, not '${1:-}'" >&2; exit 2 ;;
esac
shift

# Yosys's abc can hang with TERM unset or dumb and a long TMPDIR.
export TMPDIR=/tmp

work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
mkdir -p "$work"
cd "$work"

# ---- one seed, a given number of threads --------------------------------------------
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" PROJECT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-4}" OR_SEED=1 "$@"
