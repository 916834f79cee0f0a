#!/bin/bash
# ------------------------------------------------------------------------------
# netlist_cell.sh         xschem schematic to a SPICE subcircuit
# ------------------------------------------------------------------------------
# usage: netlist_cell.sh cells/NAME.sch OUTDIR
set -euo pipefail

sch=$1
out=$2
cell=$(basename "$sch" .sch)
mkdir -p "$out"

# xschem exits non-zero even on a good netlist and drops runs where HOME has
# no .xschem, so it gets a home of its own and its output is checked instead
home=$(cd "$out" && pwd)/.xschem_home
mkdir -p "$home/.xschem"
rm -f "$out/$cell.spice"
HOME=$home xschem -n -s -q -x \
    --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$out" "$sch" >"$out/$cell.xschem.log" 2>&1 || true

spice=$out/$cell.spice
if [ ! -s "$spice" ]; then
    echo "netlist_cell: no netlist for $cell" >&2
    cat "$out/$cell.xschem.log" >&2
    exit 1
fi
if ! grep -qi "^\.subckt $cell " "$spice" || ! grep -qi "^\.ends" "$spice"; then
    echo "netlist_cell: $spice is not a subcircuit $cell" >&2
    exit 1
fi
if grep -q "IS MISSING" "$spice"; then
    echo "netlist_cell: $spice has missing symbols" >&2
    grep "IS MISSING" "$spice" >&2
    exit 1
fi
