#!/usr/bin/env bash
# lepcurve_ctrl and lepcurve_model in Icarus, with the testbench's figures and verdict on stdout
set -euo pipefail
cd "$(dirname "$0")/.."

run=${SIGNOFF_DIR:-build/ctrl_tb}
mkdir -p "$run"

# the model's timescale carries over to lepcurve_ctrl, which has none of its own
iverilog -g2012 -o "$run/ctrl_tb.vvp" model/lepcurve_model.sv rtl/lepcurve_ctrl.sv rtl/lepcurve_ctrl_tb.sv
vvp -n "$run/ctrl_tb.vvp" | tee "$run/ctrl_tb.log"

grep -Eq '^lepcurve_ctrl_tb: (PASS|FAIL)$' "$run/ctrl_tb.log" || { echo "ctrl_tb: no verdict in $run/ctrl_tb.log" >&2; exit 1; }
