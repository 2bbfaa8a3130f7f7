#!/bin/bash
# The pulser's schematic with the extracted LDO tile in place of pl_ldo, one
# bench at one corner, run by hand after `signoff sim signoff/pulser.toml
# BENCH --schematic --corner CORNER` and `signoff extract signoff/tiles.toml pl_ldo`
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: $0 BENCH CORNER"; exit 1; }
bench=$1
corner=$2
run=build/signoff/pulser.sim.$bench
from=$run/spec/$bench/$corner
out=build/study/tileldo/$bench/$corner
for file in $from/cells.spice $from/header.spice $run/spice/.spiceinit build/extracted/pl_ldo.spice; do
    [ -f $file ] || { echo "missing $file"; exit 1; }
done
rm -rf $out
mkdir -p $out

# the schematic's cells with the subcircuit pl_ldo swapped for the extracted one
awk '/^\.subckt pl_ldo /{skip = 1} !skip{print} skip && /^\.ends/{skip = 0}' $from/cells.spice > $out/cells.spice
grep -q '^\.subckt pl_ldo ' $out/cells.spice && { echo "pl_ldo is still in $out/cells.spice"; exit 1; }
cat build/extracted/pl_ldo.spice >> $out/cells.spice

vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p' $from/header.spice)
[ -n "$vdd" ] || { echo "no vdd in $from/header.spice"; exit 1; }
SIGNOFF_DIR=$out SIGNOFF_HEADER=$from/header.spice SIGNOFF_NETLIST=$out/cells.spice SIGNOFF_VDD=$vdd \
    SPICE_USERINIT_DIR=$run/spice tclsh benches/$bench.tcl | tee $out/figures.txt
