#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base

# A run starts from nothing, so no step's result outlives a change of source.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  echo "Error: the flow failed; see $work/flow.log"
  exit 1
}
echo "flow: done in $(( $(date +%s) - start )) s, results in $results"
