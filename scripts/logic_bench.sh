#!/bin/sh
# Icarus bench and reset test of testctl, on the RTL and on the synthesised netlist
set -u

out=${SIGNOFF_DIR:-build/logic}
netlist=${SIGNOFF_NETLIST:-}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
gates=build/syn/testctl.v
json=build/syn/testctl.json
mkdir -p "$out"

fail() {
    echo "FAIL $*"
    exit 1
}

for tool in iverilog vvp python3; do
    command -v $tool >/dev/null 2>&1 || fail "$tool is not on PATH"
done
test -s "$gates" && test -s "$json" || fail "no $gates or $json, run make netlists"
test -n "$netlist" && test -s "$netlist" || fail "no SPICE netlist in SIGNOFF_NETLIST"

# same cells as the transistor benches
# The testctl that the analog benches simulate must be the conversion of the
# netlist simulated here, so we convert the JSON written with it again and
# compare the two.
python3 scripts/cells2spice.py "$json" --top testctl --cells "$cells/spice/sky130_fd_sc_hd.spice" \
    -o "$out/testctl.spice" >"$out/cells2spice.log" 2>&1 || fail "cells2spice, see $out/cells2spice.log"
subckt() {
    awk 'tolower($1) == ".subckt" && tolower($2) == "testctl" {keep = 1}
         keep {print tolower($0)}
         tolower($1) == ".ends" {keep = 0}' "$1"
}
subckt "$out/testctl.spice" >"$out/testctl.expected"
subckt "$netlist" >"$out/testctl.found"
test -s "$out/testctl.found" || fail "no .subckt testctl in $netlist"
cmp -s "$out/testctl.expected" "$out/testctl.found" ||
    fail "testctl in $netlist differs from the conversion of $gates"
echo "testctl in the SPICE netlist: $(grep -c '^x' "$out/testctl.found") cells, equal to $gates"

# compile and run
# Each run must print its figure, or the bench fails.
run() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1 ||
        fail "$name does not compile, see $out/$name.compile.log"
    vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 || fail "$name stopped, see $out/$name.log"
    grep '^FAIL' "$out/$name.log" | head -n 10 | sed "s/^FAIL /FAIL $name: /"
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$name.log")
    test "$(echo "$value" | wc -w)" -eq 1 || fail "$name printed no single $figure"
    echo "$name: $figure = $value"
    eval "total_$figure=\$((total_$figure + value))"
}

total_failures=0
total_unknown_outputs=0
kit_models="-DFUNCTIONAL -DUNIT_DELAY=#1 $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v"

run rtl_bench failures rtl/testctl.sv tests/testctl_tb.sv
run rtl_reset unknown_outputs rtl/testctl.sv tests/testctl_reset_tb.sv
run gates_bench failures $kit_models "$gates" tests/testctl_tb.sv
run gates_reset unknown_outputs $kit_models "$gates" tests/testctl_reset_tb.sv

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown_outputs"
