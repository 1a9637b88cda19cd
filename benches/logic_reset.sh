#!/usr/bin/env bash
# benches/logic_reset.sh: the phase logic's reset test (benches/logic_reset.sv; what it checks is in its header) in
# Icarus on the synthesised gate netlist build/rtl/phase_logic.v with the kit's Verilog cell models (row logic_reset).
# Prints "unknowns = N" only from a run that completed; exits non-zero, printing no figure, when a tool or file is
# missing, the compile fails or the run ends without its "logic_reset: done" line. Works in $SIGNOFF_DIR (else
# build/logic_reset).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?logic_reset: PDK_ROOT is not set}"
for tool in iverilog vvp python3; do command -v $tool >/dev/null || { echo "logic_reset: $tool is not installed" >&2; exit 2; }; done
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/rtl/phase_logic.v
for f in "$netlist" "$root/benches/logic_reset.sv" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
    [ -f "$f" ] || { echo "logic_reset: missing $f$([ "$f" = "$netlist" ] && echo ' (run make logic)')" >&2; exit 2; }
done
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work"
cd "$work"
# Icarus cannot compile the kit's whole model file (tools/cell_models.py says why): copy the netlist's cells
used=$(grep -oE '^\s*sg13g2_[a-z0-9_]+ ' "$netlist" | sort -u)
[ -n "$used" ] || { echo "logic_reset: no kit cells in $netlist" >&2; exit 1; }
python3 "$root/tools/cell_models.py" "$models/sg13g2_stdcell.v" cells.v $used
iverilog -g2012 -o logic_reset.vvp "$root/benches/logic_reset.sv" "$netlist" cells.v \
    "$models/sg13g2_udp.v" > compile.log 2>&1 || { cat compile.log >&2; echo "logic_reset: compile failed" >&2; exit 1; }
vvp -n logic_reset.vvp > run.log 2>&1 || true
grep -q '^logic_reset: done' run.log || { tail -20 run.log >&2; echo "logic_reset: the run did not complete" >&2; exit 1; }
n=$(sed -n 's/^unknowns = //p' run.log); c=$(sed -n 's/^outputs_checked = //p' run.log)
[[ "$n" =~ ^[0-9]+$ && "$c" =~ ^[0-9]+$ && "$c" -gt 0 ]] || { echo "logic_reset: unread figures" >&2; exit 1; }
grep '^logic_reset: copy' run.log | head -20 || true
echo "unknowns = $n"
echo "outputs_checked = $c"
