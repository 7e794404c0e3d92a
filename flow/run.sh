#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
build=$root/build/flow
results=$build/results/sky130hd/albedo_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for tool in openroad yosys magic netgen python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || fail "FLOW_HOME must name OpenROAD-flow-scripts' flow folder (FLOW_HOME='${FLOW_HOME:-}')"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT='${PDK_ROOT:-}'"

rm -rf "$build"
mkdir -p "$build/lvs"

# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp

# RTL to routed GDS
(cd "$build" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build") \
  > "$build/flow.log" 2>&1 || { tail -n 30 "$build/flow.log" >&2; fail "the OpenROAD flow failed, see $build/flow.log"; }

# The routed database is re-timed at both clocks with the flow's corners and
# parasitics. At 16 MHz this must repeat the flow's own final figures.
export ALBEDO_RESULTS=$results
ALBEDO_SDC=$root/flow/albedo_ctrl.sdc ALBEDO_POWERED_NETLIST=$build/lvs/albedo_ctrl.powered.v \
  openroad -no_init -exit "$root/flow/retime.tcl" > "$build/retime_16mhz.log" 2>&1 \
  || fail "re-timing at 16 MHz failed, see $build/retime_16mhz.log"
ALBEDO_SDC=$root/flow/albedo_ctrl_32mhz.sdc \
  openroad -no_init -exit "$root/flow/retime.tcl" > "$build/retime_32mhz.log" 2>&1 \
  || fail "re-timing at 32 MHz failed, see $build/retime_32mhz.log"

# The flow's own make lvs stops on the cells' CDL, so Magic extracts the GDS
# and Netgen compares it with the routed netlist.
(cd "$build/lvs" && ALBEDO_GDS=$results/6_final.gds \
  magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/extract.tcl") \
  > "$build/lvs/extract.log" 2>&1 || fail "Magic's extraction failed, see $build/lvs/extract.log"
[ -s "$build/lvs/albedo_ctrl.spice" ] || fail "Magic wrote no netlist, see $build/lvs/extract.log"
(cd "$build/lvs" && ALBEDO_POWERED_NETLIST=$build/lvs/albedo_ctrl.powered.v netgen -batch source "$root/flow/lvs.tcl") \
  > "$build/lvs/netgen.log" 2>&1 || fail "Netgen failed, see $build/lvs/netgen.log"

python3 "$root/flow/figures.py" "$build"
