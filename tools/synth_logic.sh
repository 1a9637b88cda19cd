#!/usr/bin/env bash
# Synthesises rtl/phase_logic.sv onto the kit's sg13g2 std cells (typical Liberty, 1.20 V, 25 C) with Yosys, and
# converts the gate netlist to a SPICE subcircuit with tools/gates2spice.py.
# usage: tools/synth_logic.sh [OUTDIR]        (default build/rtl; run from anywhere)
# writes OUTDIR/phase_logic.v, OUTDIR/phase_logic.spice, OUTDIR/phase_logic.yosys.log; exits non-zero on any failure.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/rtl}
case "$out" in /*) ;; *) out="$root/$out" ;; esac
: "${PDK_ROOT:?synth_logic: PDK_ROOT is not set}"
command -v yosys >/dev/null || { echo "synth_logic: yosys is not installed" >&2; exit 2; }
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
lib=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
spice=$cells/spice/sg13g2_stdcell.spice
for f in "$lib" "$spice" "$root/rtl/phase_logic.sv"; do
    [ -f "$f" ] || { echo "synth_logic: missing $f" >&2; exit 2; }
done
mkdir -p "$out"
rm -f "$out/phase_logic.v" "$out/phase_logic.spice"
export TMPDIR=/tmp   # abc's scratch files
# The Liberty is read as black boxes first, so that check knows the cells' pin directions. synth keeps the
# (* keep *) first level; abc maps onto the Liberty; the asserts refuse any cell left unmapped
# (a latch or flip-flop included) and any undriven or multiply driven net.
yosys -q -l "$out/phase_logic.yosys.log" -p "
    read_liberty -lib $lib
    read_slang $root/rtl/phase_logic.sv
    hierarchy -check -top phase_logic
    synth -top phase_logic -flatten
    abc -liberty $lib
    opt_clean
    check -assert
    select -assert-none t:\$*
    stat -liberty $lib
    write_verilog -noattr -noexpr $out/phase_logic.v
" || { echo "synth_logic: yosys failed (log: $out/phase_logic.yosys.log)" >&2; exit 1; }
ports="trk trk_e hld s_bp_fb s_bp_b_fb s_in_fb s_in_b_fb s_fl_fb s_fl_b_fb s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b vdd vss"
python3 "$root/tools/gates2spice.py" --verilog "$out/phase_logic.v" --top phase_logic \
    --spice-lib "$spice" --liberty "$lib" --ports "$ports" \
    --must-drive "s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b" \
    -o "$out/phase_logic.spice"
echo "synth_logic: wrote $out/phase_logic.v and $out/phase_logic.spice"
