#!/usr/bin/env bash
# Netlists one xschem schematic (and its children) as a SPICE subcircuit.
# usage: tools/netlist.sh xschem/CELL.sch build/xschem/CELL.spice
# xschem 3.4 writes the top level as a commented '**.subckt'; this makes it a real one and drops '.end',
# so that the file can be included.
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: $0 CELL.sch OUT.spice" >&2; exit 2; }
sch=$1; out=$2
[ -f "$sch" ] || { echo "netlist: no schematic $sch" >&2; exit 2; }
: "${PDK_ROOT:?netlist: PDK_ROOT is not set}"
command -v xschem >/dev/null || { echo "netlist: xschem is not installed" >&2; exit 2; }
work=$(mktemp -d); trap 'rm -rf "$work"' EXIT
mkdir -p "$work/home/.xschem" "$(dirname "$out")"
name=$(basename "$sch" .sch)
XSCHEM_USER_LIBRARY_PATH=$(cd "$(dirname "$0")/../xschem" && pwd)
export XSCHEM_USER_LIBRARY_PATH
HOME="$work/home" xschem -n -s -q -x --rcfile "$(dirname "$0")/../xschem/xschemrc" \
    --tcl 'set undo_type memory' -o "$work" -N "$name.spice" "$sch" >"$work/log" 2>&1 || {
    code=$?; cat "$work/log" >&2
    # xschem has been seen to exit 10 with nothing on stdout or stderr: say so, rather than a bare "failed"
    [ -s "$work/log" ] || echo "netlist: xschem printed nothing" >&2
    echo "netlist: xschem failed on $sch (exit code $code)" >&2; exit 1; }
[ -s "$work/$name.spice" ] || { cat "$work/log" >&2; echo "netlist: xschem wrote no netlist for $sch" >&2; exit 1; }
grep -q '^\*\*\.subckt' "$work/$name.spice" || { echo "netlist: $sch has no ports (no .subckt line)" >&2; exit 1; }
grep -q "IS MISSING" "$work/$name.spice" && { grep "IS MISSING" "$work/$name.spice" >&2; echo "netlist: $sch has a missing symbol" >&2; exit 1; }
sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$work/$name.spice" > "$out.tmp"
mv "$out.tmp" "$out"
