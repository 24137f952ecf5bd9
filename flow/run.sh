#!/usr/bin/env bash
# Usage: flow/run.sh WORK_DIR [make targets]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_DIR [make targets]" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

# Run from the work folder, so that files the flow drops into its current
# directory stay out of $FLOW_HOME.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "$@"
