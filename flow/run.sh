#!/usr/bin/env bash
# KRIAS control flow run
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
cd "$root"

# map the RTL to kit cells, unless the mapped netlist is current
# The logic bench reads the same file, so it is never rewritten while fresh.
make -s rtl

# start from an empty work folder
# make would otherwise keep results that predate a change of config.mk or the SDC.
rm -rf "$work"
mkdir -p "$work"

# run the stock flow to a routed GDS, then its KLayout DRC
start=$(date +%s)
for target in finish drc; do
    echo "flow: make $target, log in build/flow/$target.log"
    if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "$target" >"$work/$target.log" 2>&1; then
        tail -n 20 "$work/$target.log"
        echo "flow: make $target failed" >&2
        exit 1
    fi
done
echo "flow: done in $(( $(date +%s) - start )) s"
