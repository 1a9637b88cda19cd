#!/usr/bin/env bash
# benches/logic_tb.sh: runs the phase logic's self-checking bench (benches/logic_tb.sv; what it checks is in its
# header) at the three Liberty corners of the kit's std cells, and prints the totals (rows logic_bench, logic_checks).
#
# For each corner (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C): OpenSTA writes the cells' delays as SDF
# (benches/logic_sdf.tcl), and Icarus runs rtl/phase_logic.sv with the kit's Verilog cell models (a run-time copy
# of the ten cells it uses, tools/cell_models.py), the SDF annotated, and the behavioural model model/railtrim_th.sv.
# Prints "failures = N", "checks = N" (sums over the corners) and each corner's least gap, only from runs that
# completed. Exits non-zero, printing no figure, when a tool or file is missing, the compile fails, the SDF does not
# annotate cleanly, or a run ends without its "logic_tb: done" line. Works in $SIGNOFF_DIR (else build/logic_tb).
# Cost: about 2 core-seconds, one thread (1.9 s for the three corners with issue 12's slow-switch cases, 10,101
# checks; make logic-tb, 2026-12-26).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?logic_tb: PDK_ROOT is not set}"
for tool in iverilog vvp sta python3; do
    command -v $tool >/dev/null || { echo "logic_tb: $tool is not installed" >&2; exit 2; }
done
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
rtl=$root/rtl/phase_logic.sv
model=$root/model/railtrim_th.sv
netlist=$root/build/rtl/phase_logic.v
for f in "$rtl" "$model" "$netlist" "$root/benches/logic_tb.sv" "$root/flow/constraint.sdc" \
         "$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v"; do
    [ -f "$f" ] || { echo "logic_tb: missing $f$([ "$f" = "$netlist" ] && echo ' (run make logic)')" >&2; exit 2; }
done
work=${SIGNOFF_DIR:-$root/build/logic_tb}
mkdir -p "$work"
cd "$work"
used=$(grep -o 'sg13g2_[a-z0-9_]*' "$rtl" | sort -u)
python3 "$root/tools/cell_models.py" "$cells/verilog/sg13g2_stdcell.v" cells.v $used
ncells=$(grep -cE '^\s*sg13g2_[a-z0-9_]+ ' "$netlist")
# the annotate calls, from the typical corner's SDF, are compiled into the bench
LIB=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib NETLIST=$netlist SDC=$root/flow/constraint.sdc SDF=sta_calls.sdf \
    sta -no_init -exit "$root/benches/logic_sdf.tcl" > sdf_calls.log 2>&1 \
    || { cat sdf_calls.log >&2; echo "logic_tb: OpenSTA failed" >&2; exit 1; }
n=$(python3 "$root/benches/logic_sdf.py" sta_calls.sdf sdf_calls sdf_calls.svh)
[ "$n" = "$ncells" ] || { echo "logic_tb: SDF holds $n cells, the netlist $ncells" >&2; exit 1; }
iverilog -g2012 -gspecify -I . -o logic_tb.vvp "$root/benches/logic_tb.sv" "$rtl" "$model" cells.v \
    "$cells/verilog/sg13g2_udp.v" > compile.log 2>&1 || { cat compile.log >&2; echo "logic_tb: compile failed" >&2; exit 1; }
fail_sum=0; check_sum=0; gaps=""
for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do
    LIB=$cells/lib/sg13g2_stdcell_$corner.lib NETLIST=$netlist SDC=$root/flow/constraint.sdc SDF=sta_$corner.sdf \
        sta -no_init -exit "$root/benches/logic_sdf.tcl" > sdf_$corner.log 2>&1 \
        || { cat sdf_$corner.log >&2; echo "logic_tb: OpenSTA failed at $corner" >&2; exit 1; }
    [ -s sta_$corner.sdf ] || { echo "logic_tb: no SDF at $corner" >&2; exit 1; }
    # one SDF per cell (benches/logic_sdf.py says why); the annotate calls are the same at every corner
    n=$(python3 "$root/benches/logic_sdf.py" sta_$corner.sdf sdf_$corner sdf_calls_$corner.svh)
    [ "$n" = "$ncells" ] || { echo "logic_tb: SDF holds $n cells, the netlist $ncells ($corner)" >&2; exit 1; }
    cmp -s sdf_calls_$corner.svh sdf_calls.svh || { echo "logic_tb: cells differ between corners" >&2; exit 1; }
    vvp -n logic_tb.vvp +sdf_dir=sdf_$corner > run_$corner.log 2>&1 || true
    grep -q '^logic_tb: done' run_$corner.log || { tail -20 run_$corner.log >&2; echo "logic_tb: the run at $corner did not complete" >&2; exit 1; }
    if grep -qi 'sdf.*\(error\|warning\)\|could not find' run_$corner.log; then
        grep -i 'sdf\|could not find' run_$corner.log | head >&2; echo "logic_tb: SDF not annotated cleanly at $corner" >&2; exit 1
    fi
    f=$(sed -n 's/^failures = //p' run_$corner.log); c=$(sed -n 's/^checks = //p' run_$corner.log)
    g=$(sed -n 's/^gap_min_ns = //p' run_$corner.log)
    [[ "$f" =~ ^[0-9]+$ && "$c" =~ ^[0-9]+$ ]] || { echo "logic_tb: unread figures at $corner" >&2; exit 1; }
    grep '^logic_tb: FAIL' run_$corner.log | sed "s/^/[$corner] /" | head -20 || true
    echo "logic_tb: $corner: failures $f, checks $c, least gap $g ns"
    fail_sum=$((fail_sum + f)); check_sum=$((check_sum + c))
    gaps="$gaps ${corner%%_*}=$g"
done
echo "failures = $fail_sum"
echo "checks = $check_sum"
for kv in $gaps; do echo "gap_${kv%%=*}_ns = ${kv#*=}"; done
