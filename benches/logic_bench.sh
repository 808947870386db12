#!/usr/bin/env bash
# =============================================================================
# logic_bench.sh  Icarus bench of the logic and model, failures
# =============================================================================
#
# Usage: logic_bench.sh [LOGIC_SOURCES...]
# The logic defaults to rtl/maelin_logic.sv; a gate netlist with its cell
# models can be given instead.
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
logic=("$@")
[ ${#logic[@]} -gt 0 ] || logic=(rtl/maelin_logic.sv)

# ideal cell tables
python3 -m meas.model_tables ideal "$out/ideal_tables.txt"
[ -s "$out/ideal_tables.txt" ] || { echo "the ideal tables were not written"; exit 1; }

# build and run
if ! iverilog -g2012 -Wall -gno-specify -s maelin_logic_tb -o "$out/maelin_logic_tb.vvp" \
    "${logic[@]}" model/maelin_model.sv tb/maelin_logic_tb.sv > "$out/iverilog.log" 2>&1; then
  cat "$out/iverilog.log"
  echo "the logic bench did not compile"
  exit 1
fi
vvp -n "$out/maelin_logic_tb.vvp" "+tables=$out/ideal_tables.txt" > "$out/maelin_logic_tb.log"

# the bench's own last line; a crash or a missing line leaves no figure
line=$(grep -E '^failures = [0-9]+$' "$out/maelin_logic_tb.log" | tail -n 1) || true
[ -n "$line" ] || { echo "logic bench printed no failure count"; exit 1; }
echo "$line"
