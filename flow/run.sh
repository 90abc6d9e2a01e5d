#!/bin/sh
# Stock OpenROAD flow on testctl, figures worst over the slow and fast corners
set -u

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
log=$work/flow.log

fail() {
    echo "FAIL $*"
    exit 1
}

test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME holds no OpenROAD flow"
for tool in make openroad yosys python3; do
    command -v $tool >/dev/null 2>&1 || fail "$tool is not on PATH"
done

# fresh work folder and temporary files
rm -rf "$work"
mkdir -p "$work/tmp"
export TMPDIR="$work/tmp"
export NUM_CORES=2

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish >"$log" 2>&1 || fail "flow stopped, see $log"

# The flow's own LVS target fails as installed, so LVS of the logic is not
# taken from it.

# The routed block must have the pins of the testctl that the analog benches
# simulate, bus bits numbered as in SPICE.
routed=$work/results/sky130hd/testctl/base/6_final.v
test -n "${SIGNOFF_NETLIST:-}" && test -s "$SIGNOFF_NETLIST" || fail "no SPICE netlist in SIGNOFF_NETLIST"
spice_pins=$(awk 'tolower($1) == ".subckt" && tolower($2) == "testctl" {
                      for (i = 3; i <= NF; i++) if ($i != "VDD" && $i != "VSS") print $i }' \
                 "$SIGNOFF_NETLIST" | sort | tr '\n' ' ')
routed_pins=$(awk '$1 == "input" || $1 == "output" {
                       name = $NF; sub(/;$/, "", name)
                       if ($2 ~ /^\[[0-9]+:[0-9]+\]$/) {
                           split(substr($2, 2, length($2) - 2), range, ":")
                           for (i = range[1]; i >= range[2]; i--) print name i
                       } else print name }' "$routed" | sort | tr '\n' ' ')
test -n "$spice_pins" || fail "no .subckt testctl in $SIGNOFF_NETLIST"
test "$spice_pins" = "$routed_pins" ||
    fail "routed pins '$routed_pins' differ from the SPICE pins '$spice_pins'"
echo "routed testctl pins equal to the SPICE subcircuit's: $spice_pins"

# slack at each corner, on the routed design with its parasitics
FLOW_RESULTS=$work/results/sky130hd/testctl/base FLOW_SDC=flow/constraint.sdc \
    openroad -no_init -threads 2 -exit flow/corners.tcl >"$work/corners.log" 2>&1 ||
    fail "corner STA stopped, see $work/corners.log"

python3 -m amprail.flow "$work/logs/sky130hd/testctl/base" "$work/corners.log" ||
    fail "no figures from $work"
