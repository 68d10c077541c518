#!/usr/bin/env bash
# Calibration logic flow
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh OUT_DIR [make targets]" >&2
  exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
shift

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Keep yosys-abc's temporary path short, because abc hangs on a long one.
export TMPDIR=/tmp

exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
