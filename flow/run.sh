#!/bin/bash
# fr_control through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Check the inputs
for name in FLOW_HOME PDK_ROOT; do
  if [ -z "${!name:-}" ]; then
    echo "flow: $name is not set" >&2
    exit 1
  fi
done
if [ ! -f "$root/build/logic/fr_control_syn.v" ]; then
  echo "flow: build/logic/fr_control_syn.v is missing, run make synth" >&2
  exit 1
fi

# Start from an empty work folder
# The flow skips steps whose results look newer than their inputs, so a
# stale folder would keep an old layout.
rm -rf "$work"
mkdir -p "$work"

# Run placement, routing and the final report
echo "flow: fr_control from $root/build/logic/fr_control_syn.v into $work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/fr_control.mk" \
  FR_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
  }

# Report
results=$work/results/sky130hd/fr_control/base
for name in 6_final.odb 6_final.v 6_final.spef; do
  if [ ! -s "$results/$name" ]; then
    echo "flow: $results/$name is missing" >&2
    exit 1
  fi
done
echo "flow: done, results in $results"
