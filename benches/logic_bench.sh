#!/usr/bin/env bash
# =============================================================================
# logic_bench.sh  Icarus bench of the logic RTL, failures as a figure
# =============================================================================
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -s maelin_logic_tb -o "$out/maelin_logic_tb.vvp" rtl/maelin_logic.sv tb/maelin_logic_tb.sv
vvp -n "$out/maelin_logic_tb.vvp" > "$out/maelin_logic_tb.log"
# the bench's own last line; a crash or a missing line leaves no figure
line=$(grep -E '^failures = [0-9]+$' "$out/maelin_logic_tb.log" | tail -n 1)
[ -n "$line" ] || { echo "logic bench printed no failure count"; exit 1; }
echo "$line"
