#!/usr/bin/env bash
# Stock flow of the V_b1 search logic
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=build/flow
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

echo "flow: vb1_search on sky130hd with $cores cores"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" SEARCH_ROOT="$root" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: failed"; exit 1; }
echo "flow: finished in $(( $(date +%s) - start )) s"
