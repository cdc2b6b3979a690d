#!/bin/bash
# Run as: flow/run.sh RUN_FOLDER
set -euo pipefail

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  if [ -z "${FLOW_HOME:-}" ]; then
    echo "FLOW_HOME is not set." >&2
  else
    echo "FLOW_HOME=$FLOW_HOME holds no Makefile." >&2
  fi
  echo "FLOW_HOME must point at the flow folder of the OpenROAD flow scripts, such as /opt/orfs/flow." >&2
  exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:?run folder}"
work=$(cd "$1" && pwd)

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
