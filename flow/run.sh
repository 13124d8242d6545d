#!/usr/bin/env bash
# Place and route baulo_seq with the stock ORFS flow; usage: flow/run.sh ROUTED.v
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
output=$(realpath -m "${1:?usage: flow/run.sh ROUTED.v}")
work=$root/build/flow
results=$work/results/sky130hd/baulo_seq/base
netlist=$root/build/seq/baulo_seq.v
start=$(date +%s)

fail() { echo "flow: $*" >&2; exit 1; }
for tool in make openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$netlist" ] || fail "$netlist not found; it comes from rtl/baulo_seq.tcl"

# Every run starts afresh in build/flow. The outer make's flags (-j, and
# variables such as CORNER given on its command line) are kept away from the
# flow's own make, which reads CORNER too.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-2}" finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed; see $work/flow.log"
fi
[ -f "$results/6_final.odb" ] || fail "the flow left no $results/6_final.odb"

# Netlist for simulation
# Taps, fill, decap and antenna diodes carry no logic, so they are left out.
cat > netlist.tcl <<EOF
read_db $results/6_final.odb
set physical {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [\$lib getMasters] {
        set signal 0
        foreach mterm [\$master getMTerms] {
            if {[\$mterm getSigType] eq "SIGNAL"} { set signal 1 }
        }
        if {!\$signal || [\$master getType] in {CORE_ANTENNACELL CORE_WELLTAP CORE_SPACER}} {
            lappend physical [\$master getName]
        }
    }
}
set logic 0
set left 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[\$inst getMaster] getName] in \$physical} { incr left } else { incr logic }
}
write_verilog -remove_cells \$physical $output
puts "cells \$logic \$left"
EOF
mkdir -p "$(dirname "$output")"
openroad -no_init -no_splash -exit netlist.tcl > netlist.log 2>&1 || { cat netlist.log >&2; fail "writing $output failed"; }
read -r _ logic left < <(grep '^cells ' netlist.log) || fail "no cell count in $work/netlist.log"

synthesised=$(grep -c '^ *sky130_fd_sc_hd__' "$netlist")
echo "flow: $synthesised cells from Yosys, $logic after the flow in $output ($left physical-only cells left out)"
echo "flow: took $(( $(date +%s) - start )) s"
