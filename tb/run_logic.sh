#!/usr/bin/env bash
# phase_ctrl bench and reset test in Icarus; prints failures, vectors and reset_unknowns
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/bench.vvp" rtl/phase_ctrl.sv tb/phase_ctrl_tb.sv
iverilog -g2012 -o "$work/reset.vvp" rtl/phase_ctrl.sv tb/phase_ctrl_reset_tb.sv

vvp -n "$work/bench.vvp" > "$work/bench.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"

# a figure that did not print is a failed run
for figure in failures vectors; do
    grep -q "^$figure = " "$work/bench.log" || { echo "no $figure in the bench log" >&2; exit 1; }
done
grep -q '^reset_unknowns = ' "$work/reset.log" || { echo "no reset_unknowns in the reset log" >&2; exit 1; }

grep '^FAIL' "$work/bench.log" | head -20 || true
grep -E '^(failures|vectors) = ' "$work/bench.log"
grep '^FAIL' "$work/reset.log" || true
grep '^reset_unknowns = ' "$work/reset.log"
