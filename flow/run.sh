#!/usr/bin/env bash
# =============================================================================
# run.sh  Stock OpenROAD flow of the logic, slack and violations
# =============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
work="$out/orfs"
[ -n "${FLOW_HOME:-}" ] || { echo "FLOW_HOME is not set"; exit 1; }

# Stale reports from an earlier run must never be read.
rm -rf "$work"
mkdir -p "$work"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# place, route and the kit's DRC
start=$(date +%s)
if ! "${flow[@]}" finish drc > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "the flow stopped, see $out/flow.log"
  exit 1
fi
end=$(date +%s)

# slack by corner
results="$work/results/ihp-sg13g2/maelin_logic/base"
logs="$work/logs/ihp-sg13g2/maelin_logic/base"
reports="$work/reports/ihp-sg13g2/maelin_logic/base"
RESULTS="$results" openroad -exit -no_init -no_splash -threads 1 "$root/flow/slack.tcl" \
  > "$out/slack.log" 2>&1 || { tail -n 20 "$out/slack.log"; echo "the slack report failed"; exit 1; }

python3 "$root/flow/figures.py" --metrics "$logs" --reports "$reports" --slack "$out/slack.log"
echo "flow_seconds = $((end - start))"
