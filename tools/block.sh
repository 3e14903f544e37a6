#!/usr/bin/env bash
# run a deck at one corner outside signoff: tools/block.sh DECK CORNER [TEMP] [name=value ...]
# the models and every netlist in build/xschem go between the deck's title and its body,
# as signoff does; each run gets a fresh folder under build/runs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1
corner=$2
shift 2
temp=
if [ $# -gt 0 ] && [[ $1 != *=* ]]; then temp=$1; shift; fi
name=$(basename "$deck" .sp)
run=$root/build/runs/${RUN:-$name-$corner${temp:+-$temp}}
rm -rf "$run"
mkdir -p "$run"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=15\n' > "$run/.spiceinit"
{
    head -n 1 "$deck"
    "$root/tools/header.sh" "$corner" $temp
    for param in "$@"; do echo ".param $param"; done
    # CELLS="por_bmref por_vdet" limits the netlists to those cells
    if [ -n "${CELLS:-}" ]; then
        for cell in $CELLS; do echo ".include $root/build/xschem/$cell.spice"; done
    else
        for cell in "$root"/build/xschem/*.spice; do [ -e "$cell" ] && echo ".include $cell"; done
    fi
    tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"
} > "$run/run.sp"
cd "$run"
if ! ngspice -b run.sp > run.log 2>&1; then
    tail -20 run.log
    exit 1
fi
grep -E '^[a-z0-9_]+ *= ' run.log || true
