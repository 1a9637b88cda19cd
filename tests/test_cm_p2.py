"""benches/cm_p2.py (the CM loop's second pole from a fit of T): on loop gains of known poles and zeros, written as
cm_loop's deck writes them (frequency, |T| in dB, frequency, continuous phase), the fit finds the second pole, leaves a
doublet out, and refuses a T that its orders cannot fit or files it cannot read."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cm_p2  # noqa: E402


def write_t(folder, case, t_of_s):
    f = np.logspace(1, 9, 321)
    t = t_of_s(2j * np.pi * f)
    ph = np.rad2deg(np.unwrap(np.angle(t)))
    np.savetxt(folder / f"cm_loop_t_{case}.txt", np.column_stack([f, 20 * np.log10(np.abs(t)), f, ph]))


def loop(a0, p1, p2, extra=lambda s: 1):
    w1, w2 = 2 * np.pi * p1, 2 * np.pi * p2
    return lambda s: a0 / ((1 + s / w1) * (1 + s / w2)) * extra(s)


def run_fit(folder):
    out = subprocess.run([sys.executable, str(ROOT / "benches" / "cm_p2.py"), "--fit", str(folder)],
                         capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    return out.returncode, {k: float(v) for k, v in figures.items()}, out.stdout


def test_two_poles_and_a_far_third(tmp_path):
    # 60 dB, 1 kHz dominant pole: f_u about 1 MHz; p2 at 3 MHz, p3 at 40 MHz
    w3 = 2 * np.pi * 40e6
    for case in ("t0", "h0", "hf"):
        write_t(tmp_path, case, loop(1000, 1e3, 3e6, lambda s: 1 / (1 + s / w3)))
    code, fig, out = run_fit(tmp_path)
    assert code == 0, out
    assert abs(fig["p2_fit_mhz_t0"] - 3.0) < 0.03, out
    fu = cm_p2.unity_crossing(*cm_p2.read_t(tmp_path / "cm_loop_t_t0.txt"), 10)
    assert abs(fig["p2_ratio_fit"] - 3e6 / fu) < 0.02, out


def test_doublet_is_left_out(tmp_path):
    # a pole at 1.4 MHz with a zero at 1.2 MHz (a doublet), the second pole at 5 MHz
    wz, wp = 2 * np.pi * 1.2e6, 2 * np.pi * 1.4e6
    for case in ("t0", "h0", "hf"):
        write_t(tmp_path, case, loop(1000, 1e3, 5e6, lambda s: (1 + s / wz) / (1 + s / wp)))
    code, fig, out = run_fit(tmp_path)
    assert code == 0, out
    assert abs(fig["p2_fit_mhz_h0"] - 5.0) < 0.1, out


def test_unfittable_t_fails(tmp_path):
    # a pure delay of 100 ns near f_u: no rational fit of order <= 6 within 1% over two decades
    for case in ("t0", "h0", "hf"):
        write_t(tmp_path, case, loop(1000, 1e3, 3e6, lambda s: np.exp(-s * 300e-9)))
    code, fig, out = run_fit(tmp_path)
    assert code == 1 and "p2_ratio_fit" not in fig, out


def test_bad_file_fails(tmp_path):
    for case in ("t0", "h0", "hf"):
        (tmp_path / f"cm_loop_t_{case}.txt").write_text("1 2 3\nnot a number\n")
    code, fig, out = run_fit(tmp_path)
    assert code == 1 and "cannot read" in out, out


def test_refusal_in_ngspice_format():
    # the planted wrong-sign fault: ngspice prints the refusal as -1.800000000e+02 (design notes, issue 12, P2)
    assert cm_p2.refused("pm_deg = -1.800000000e+02\n")
    assert cm_p2.refused("pm_deg = -180\n")
    assert not cm_p2.refused("pm_deg = 7.116000000e+01\n")
    assert not cm_p2.refused("pm_deg_t0 = -1.800000000e+02\n")
