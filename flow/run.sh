#!/bin/sh
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(dirname "$here")/build/flow
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" XO_FLOW_DIR="$here" \
    WORK_HOME="$work" FLOW_VARIANT=base "$@"
seconds=$(($(date +%s) - start))
echo "$seconds" > "$work/wall_seconds"
echo "flow wall time: $seconds s"
