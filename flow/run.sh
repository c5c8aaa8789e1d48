#!/usr/bin/env bash
# The decimator through the kit's stock ORFS flow; every output goes under the folder given (build/flow by default)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow/run.sh: FLOW_HOME does not hold the ORFS flow" >&2
  exit 1
fi

# a fresh run every time, so no report is left from an earlier one
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES=1 finish
