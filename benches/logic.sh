#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

for tool in make verilator iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

make --no-print-directory logic > "$out/build.log" 2>&1 || { cat "$out/build.log"; echo "logic build failed"; exit 1; }

# bench around the model, then the reset test in Icarus
build/logic/logic_tb +params=tests/cases/nominal_model.params +seed=1 > "$out/logic_tb.log" 2>&1 \
  || { cat "$out/logic_tb.log"; echo "logic_tb did not finish"; exit 1; }
vvp -n build/logic/logic_reset.vvp > "$out/logic_reset.log" 2>&1 \
  || { cat "$out/logic_reset.log"; echo "logic_reset_tb did not finish"; exit 1; }
cat "$out/logic_tb.log" "$out/logic_reset.log"

# each figure exactly once
[ "$(grep -cE '^failures = [0-9]+$' "$out/logic_tb.log")" = 1 ] || { echo "logic_tb printed no failures figure"; exit 1; }
[ "$(grep -cE '^unknown_outputs = [0-9]+$' "$out/logic_reset.log")" = 1 ] \
  || { echo "logic_reset_tb printed no unknown_outputs figure"; exit 1; }
