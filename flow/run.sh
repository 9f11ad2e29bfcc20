#!/usr/bin/env bash
# grucap_ctrl through the stock ORFS flow, synthesis to routed GDS, in the work folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
threads=${FLOW_THREADS:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold ORFS" >&2
    exit 2
fi

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$threads" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/grucap_ctrl/base
for file in 1_2_yosys.v 6_final.odb 6_final.v 6_final.gds 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: $results/$file missing" >&2
        exit 1
    fi
done
