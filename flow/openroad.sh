#!/usr/bin/env bash
# phase_ctrl through the kit's stock OpenROAD-flow-scripts to a routed block
# usage: flow/openroad.sh [WORK_DIR]    (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow's make rules don't depend on our config, so every run starts clean.
rm -rf "$work"/{logs,objects,reports,results}

# One thread, because other jobs share the machine's cores. The flow's own make runs
# serially even under make -j, whose flags would otherwise reach it and race its steps.
status=0
/usr/bin/time -o "$work/cpu_time.txt" -f '%U %S %e' \
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -C "$flow_home" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=1 \
        finish > "$work/flow.log" 2>&1 || status=$?

if [ "$status" != 0 ]; then
    tail -40 "$work/flow.log" >&2
    echo "flow/openroad.sh: the flow failed with status $status, see $work/flow.log" >&2
    exit 1
fi
read -r user system elapsed < <(tail -1 "$work/cpu_time.txt")
echo "flow CPU time: $(awk "BEGIN { print $user + $system }") s ($elapsed s elapsed)" >&2
