#!/usr/bin/env bash
# netlist one leaf schematic: tools/netlist.sh CELL OUTDIR
set -euo pipefail
cell=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"

# xschem exits 1 with no netlist where HOME has no .xschem folder
home=$(mktemp -d)
mkdir -p "$home/.xschem"
rm -f "$out/$cell.spice"
HOME=$home xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" -o "$out" -N "$cell.spice" "$root/xschem/$cell.sch" >"$out/$cell.log" 2>&1 || true
rm -rf "$home"

if ! grep -q "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null || ! grep -q "^\.ends" "$out/$cell.spice"; then
    echo "netlist of $cell was not written" >&2
    cat "$out/$cell.log" >&2
    exit 1
fi
