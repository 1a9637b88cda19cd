"""benches/function_gap.py (function's post script, row phase_gap) on synthetic gate waveforms.

Each case writes gates.txt and gates_overlap.txt as function.sp's wrdata does (time, vdd, s_bp, s_bp_b, s_in, s_in_b,
s_fl, s_fl_b) and checks the gap the script prints: the last gate of one switch leaving 10% of the supply from its off
rail, to the first gate of the next switch entering it.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "function_gap.py"
VDD = 1.2
EDGE = 0.1e-9           # a full swing in 0.1 ns, linear
PERIOD = 1e-6


def ramp(t, t0, rising):
    """0..VDD linear ramp over EDGE starting at t0 (rising) or VDD..0 (falling)."""
    x = np.clip((t - t0) / EDGE, 0, 1)
    return VDD * (x if rising else 1 - x)


def gate(t, on_times):
    """An NMOS gate: high inside each (on, off) pair, edges of EDGE."""
    v = np.zeros_like(t)
    for on, off in on_times:
        v = np.maximum(v, np.minimum(ramp(t, on, True), ramp(t, off, False)))
    return v


def waves(fl_delay=2e-9, in_delay=2e-9, pmos_late=0.0):
    """8 periods: s_bp on 0-490 ns, s_in on 0-500 ns, s_fl on from 500 ns + fl_delay to 1000 ns; the next track starts
    in_delay after s_fl is off. pmos_late delays s_in_b's turn-off (its last gate) by that much."""
    # a coarse grid, and 2 ps steps around each period's handovers (488-506 ns and 999-1006 ns)
    fine = [k * PERIOD + np.arange(a, b, 2e-12) for k in range(8) for a, b in ((488e-9, 506e-9), (999e-9, 1006e-9))]
    t = np.unique(np.concatenate([np.linspace(0, 8 * PERIOD, 8001)] + fine))
    t = t[t <= 8 * PERIOD]
    bp, inn, fl, inb = [], [], [], []
    for k in range(8):
        s = k * PERIOD + (0 if k == 0 else in_delay)
        bp.append((s if k else -1, k * PERIOD + 490e-9))
        inn.append((s if k else -1, k * PERIOD + 500e-9))
        inb.append((s if k else -1, k * PERIOD + 500e-9 + pmos_late))
        fl.append((k * PERIOD + 500e-9 + EDGE + pmos_late + fl_delay, (k + 1) * PERIOD))
    cols = [t, np.full_like(t, VDD),
            gate(t, bp), VDD - gate(t, bp), gate(t, inn), VDD - gate(t, inb), gate(t, fl), VDD - gate(t, fl)]
    return np.array(cols).T


def run(tmp_path, data, data_overlap=None):
    for name, d in (("gates.txt", data), ("gates_overlap.txt", data if data_overlap is None else data_overlap)):
        np.savetxt(tmp_path / name, d, header="time vdd s_bp s_bp_b s_in s_in_b s_fl s_fl_b", comments="")
    r = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    figures = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
    return r, {k: float(v) for k, v in figures.items()}


def test_gap_of_a_clean_handover(tmp_path):
    # s_in's gates reach 10% of the supply 0.09 ns after the edge starts; s_fl's first gate leaves 10% 0.01 ns
    # after its edge starts, fl_delay + EDGE later: gap = fl_delay + EDGE + 0.01 - 0.09 ns
    r, f = run(tmp_path, waves(fl_delay=2e-9, in_delay=3e-9))
    assert r.returncode == 0, r.stderr
    assert abs(f["gap_ns"] - (2.0 + 0.1 + 0.01 - 0.09)) < 0.005, f


def test_the_last_gate_decides(tmp_path):
    # the PMOS gate of s_in turns off 0.5 ns after the NMOS gate: the gap counts from it
    r, f = run(tmp_path, waves(fl_delay=1.5e-9, in_delay=3e-9, pmos_late=0.5e-9))
    assert r.returncode == 0, r.stderr
    assert abs(f["gap_ns"] - (1.5 + 0.1 + 0.01 - 0.09)) < 0.005, f


def test_overlap_is_negative(tmp_path):
    # s_fl starts 0.5 ns before s_in's edge has ended
    r, f = run(tmp_path, waves(), waves(fl_delay=-0.6e-9, in_delay=3e-9))
    assert r.returncode == 0, r.stderr
    assert f["gap_overlap_ns"] < 0 and f["gap_ns"] == f["gap_overlap_ns"], f


def test_hold_to_track_handover_is_counted(tmp_path):
    r, f = run(tmp_path, waves(fl_delay=3e-9, in_delay=0.7e-9))
    assert r.returncode == 0, r.stderr
    assert abs(f["gap_ns"] - (0.7 + 0.01 - 0.09)) < 0.005, f


def test_missing_file_prints_no_figure(tmp_path):
    np.savetxt(tmp_path / "gates.txt", waves(), header="x", comments="")
    r = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0 and "gap" not in r.stdout
