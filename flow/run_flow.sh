#!/usr/bin/env bash
# Layout flow of the receive lane logic
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_HOME [ORFS make targets]" >&2
  exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
work_home=$(realpath -m "$1")
shift
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export NUM_CORES=${NUM_CORES:-2}

# Run the stock asap7 flow with its work folder outside the kit and the sources
mkdir -p "$work_home"
echo "run_flow: rx_logic through $FLOW_HOME, work folder $work_home, $NUM_CORES cores"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_home" "$@"
echo "run_flow: done"
