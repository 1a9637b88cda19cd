"""cm_loop's second pole: a rational fit of the measured CM loop gain T(f) (project row cm_p2_ratio; DR22, DR30).

    python3 benches/cm_p2.py DECK PARAM=VALUE [...]   runs benches/from_track.py DECK PARAM=VALUE [...] (cm_loop, as
                                                     railtrim.toml's bench), relays what it prints, then fits the
                                                     T of each case that the deck wrote into $SIGNOFF_DIR
    python3 benches/cm_p2.py --trimmed DECK P=V ...  the same at the code that the trim procedure picks at the corner's
                                                     process (bench cm_loop_trim, row cm_p2_ratio_trim): first the
                                                     tester's search at 27 C and 1.2 V (benches/trim_bench.py, as
                                                     settle does), then the deck with the trim pins at that code
                                                     (from_track.py --code); prints code = N
    python3 benches/cm_p2.py --fit DIR               fits DIR/cm_loop_t_<case>.txt alone (a finished run's folder)

Why: the specification says that the split tail puts the CM loop's second pole above 2.2 times its unity-gain
frequency f_u,CM. cm_loop's p2_ratio reads f_135 / f_u,CM, f_135 where T's phase has fallen 135 deg: that is the
second pole only in a two-pole loop, and a bound below it otherwise (every further pole and every zero moves it). This
finds the pole itself: a fit of the complex T that cm_loop measured (Middlebrook, both injections, 40 points a
decade; each case's file holds |T| in dB and T's continuous phase) by a rational function N(s)/D(s).

The fit, per case (t0 track, h0 hold at zero output, hf hold at full scale):
- window f_u/10 .. 10 f_u (two decades, 81 points), f_u the first 0 dB crossing that the deck takes (above 10 Hz in
  track, above 10 kHz in hold), interpolated on log f;
- Sanathanan-Koerner iteration (linear least squares of N - T D, reweighted by 1/|D T| of the previous step, so the
  error minimised is T's relative error), numerator degree n - 2 and denominator degree n, n = 3, 4, 5, 6: the
  lowest n whose worst relative residual |T_fit/T - 1| over the window is at most RES_MAX; no n reaching it fails
  the case (the measured T is printed against the fit, so a bad fit never passes);
- a pole and a zero of the same kind (both real or both complex) in the same half-plane, within a factor DOUBLET of
  each other in magnitude, are a doublet (it leaves T nearly unchanged) and are not counted; of the poles left, the
  lowest is the dominant one (it must be real, in the left half-plane and below f_u/2), and the second pole f_p2 is
  the next by magnitude (a complex pair counts once, at |p|, its natural frequency); it must lie in the left
  half-plane. Why doublets go: T has a left-half-plane zero near 2-3 MHz (the control stack's CC), and fits of
  different order place a real pole just above or below it or none; counted, that pole would make f_p2 a property
  of the fit's order, not of the loop (design notes, issue 12, CM part, P1);
- the next order's f_p2 (up to CHECK_ORDER) is printed beside it (no figure) as a check of the fit's order.
Figures: p2_fit_mhz_<case> and p2_ratio_fit_<case> = f_p2 / f_u per case; p2_ratio_fit = the least over the cases
(row cm_p2_ratio, >= 2.2 at every corner); p2_fit_res_pct = the worst residual used.
A case without its T file fails the bench, unless the deck refused the loop (it printed pm_deg = -180 and writes no T
then: the planted wrong-sign fault), where this prints no p2 figure, so that row cm_p2_ratio fails as cm_pm does.
Cost: the fit is well under a second; the bench's cost is cm_loop's (about 11 core-seconds at tt, extracted core).
With --trimmed the tester's search comes first (one transient of the whole macro static in track, the code stepping
over 0..15, as settle's and trim's): 70 (tt), 114 (ss_cold) and 66 (ff_hot) core-seconds a run, of which the search
is 55, 64 and 50 (signoff sim cm_loop_trim at each corner, extracted core and sampler, the work tree of commit a6d477e,
one ngspice thread at a time, 2026-12-26).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
CASES = {"t0": 10.0, "h0": 1e4, "hf": 1e4}   # case: the frequency above which the deck takes its 0 dB crossing
DECADES = 1.0          # the window: f_u / 10^DECADES .. f_u x 10^DECADES
ORDERS = (3, 4, 5, 6)  # denominator degrees tried, lowest first; numerator degree n - 2
CHECK_ORDER = 7        # the highest order fitted for the printed check only
RES_MAX = 0.01         # worst relative residual accepted
DOUBLET = 1.5          # a zero within this factor of a pole's magnitude cancels it (a doublet)
ITERATIONS = 40


class FitFailed(Exception):
    pass


def read_t(path):
    """The deck's wrdata file: frequency, |T| in dB, frequency, continuous phase in degrees."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise FitFailed(f"cannot read {path}: {err}")
    if data.shape[1] != 4 or len(data) < 20:
        raise FitFailed(f"{path}: expected 4 columns and at least 20 rows, got {data.shape}")
    f = data[:, 0]
    if not np.all(np.diff(f) > 0) or np.any(data[:, 2] != f):
        raise FitFailed(f"{path}: the frequency columns are not one rising grid")
    return f, 10 ** (data[:, 1] / 20) * np.exp(1j * np.deg2rad(data[:, 3]))


def unity_crossing(f, t, lo):
    db = 20 * np.log10(np.abs(t))
    for i in range(1, len(f)):
        if f[i - 1] >= lo and db[i - 1] > 0 >= db[i]:
            x = db[i - 1] / (db[i - 1] - db[i])
            return float(np.exp(np.log(f[i - 1]) + x * (np.log(f[i]) - np.log(f[i - 1]))))
    raise FitFailed(f"|T| has no 0 dB crossing above {lo:g} Hz")


def sk_fit(f, t, m, n, f0):
    """N(s)/D(s), deg N = m, deg D = n, D(0) = 1, s normalised to j f / f0. Returns the fit on f, poles, zeros (Hz)."""
    s = 1j * f / f0
    w = 1 / np.abs(t)
    for _ in range(ITERATIONS):
        a = np.hstack([np.stack([s ** k for k in range(m + 1)], axis=1),
                       -t[:, None] * np.stack([s ** k for k in range(1, n + 1)], axis=1)]) * w[:, None]
        b = t * w
        ar = np.vstack([a.real, a.imag])
        scale = np.linalg.norm(ar, axis=0)
        x = np.linalg.lstsq(ar / scale, np.concatenate([b.real, b.imag]), rcond=None)[0] / scale
        num, den = x[:m + 1], np.concatenate([[1.0], x[m + 1:]])
        d = np.polyval(den[::-1], s)
        w = 1 / np.abs(d * t)
    fit = np.polyval(num[::-1], s) / d
    poles = np.roots(den[::-1]) * f0
    zeros = np.roots(num[::-1]) * f0 if m > 0 and abs(num[-1]) > 0 else np.array([])
    return fit, poles, zeros


def second_pole(poles, zeros, fu):
    """The dominant pole and the second pole (Hz, magnitudes) of a fit, doublets left out; None if the fit's poles
    are not a loop's (no real dominant pole below f_u/2, or a second pole in the right half-plane).
    A doublet: a pole and a zero of the same kind (both real, or both complex) in the same half-plane whose
    magnitudes lie within a factor DOUBLET of each other; each zero cancels one pole (or one pair) at most."""
    def real(v):
        return abs(v.imag) <= 1e-6 * abs(v)
    upper = [p for p in poles if real(p) or p.imag > 0]           # a complex pair once, at its upper member
    free = [z for z in zeros if real(z) or z.imag > 0]
    kept = []
    for p in sorted(upper, key=abs):
        match = [z for z in free if real(z) == real(p) and (z.real < 0) == (p.real < 0)
                 and abs(np.log(abs(p) / abs(z))) < np.log(DOUBLET)]
        if match:
            free.remove(min(match, key=lambda z: abs(np.log(abs(p) / abs(z)))))
            continue
        kept.append(p)
    if len(kept) < 2:
        return None
    p1, p2 = kept[0], kept[1]
    if not real(p1) or p1.real >= 0 or abs(p1) > fu / 2 or p2.real >= 0:
        return None
    return abs(p1), abs(p2)


def fmt(values):
    return " ".join(f"{v.real / 1e6:.4g}{'' if abs(v.imag) < 1e-6 * abs(v) else f'{v.imag / 1e6:+.4g}j'}"
                    for v in sorted(values, key=abs)) or "none"


def fit_case(f, t, lo):
    fu = unity_crossing(f, t, lo)
    sel = (f >= fu / 10 ** DECADES) & (f <= fu * 10 ** DECADES)
    if sel.sum() < 40:
        raise FitFailed(f"only {sel.sum()} points of T in the window around f_u = {fu:.4g} Hz")
    fw, tw = f[sel], t[sel]
    results = []
    for n in range(ORDERS[0], CHECK_ORDER + 1):
        fit, poles, zeros = sk_fit(fw, tw, n - 2, n, fu)
        res = float(np.max(np.abs(fit / tw - 1)))
        results.append((n, res, poles, zeros, second_pole(poles, zeros, fu)))
    for i, (n, res, poles, zeros, p12) in enumerate(results):
        if n in ORDERS and res <= RES_MAX and p12 is not None:
            nxt = results[i + 1] if i + 1 < len(results) else None
            return fu, n, res, poles, zeros, p12, nxt
    worst = ", ".join(f"n {n}: {res * 100:.3g}%{'' if p12 else ' (poles not a loop)'}"
                      for n, res, _, _, p12 in results if n in ORDERS)
    raise FitFailed(f"no fit within {RES_MAX * 100:g}% with a real dominant pole and a left-half-plane second pole "
                    f"({worst})")


def fit_folder(folder, cases):
    """Fits each case's T in folder; prints the lines and figures. Returns 0, or 1 when a case cannot be fitted."""
    ratios, worst_res, bad = {}, 0.0, False
    for case in cases:
        try:
            f, t = read_t(folder / f"cm_loop_t_{case}.txt")
            fu, n, res, poles, zeros, (p1, p2), nxt = fit_case(f, t, CASES[case])
        except FitFailed as err:
            print(f"cm_p2: case {case}: {err}")
            bad = True
            continue
        check = "none"
        if nxt is not None and nxt[4] is not None:
            check = f"{nxt[4][1] / 1e6:.4g} MHz (residual {nxt[1] * 100:.3g}%)"
        print(f"cm_p2: case {case}: f_u {fu / 1e6:.4g} MHz; fit n/m {n}/{n - 2}, worst residual {res * 100:.3g}% "
              f"over {fu / 10 ** DECADES / 1e6:.3g}-{fu * 10 ** DECADES / 1e6:.3g} MHz; poles (MHz) {fmt(poles)}; "
              f"zeros (MHz) {fmt(zeros)}; p1 {p1 / 1e3:.4g} kHz, p2 {p2 / 1e6:.4g} MHz; order n+1 gives p2 {check}")
        print(f"p2_fit_mhz_{case} = {p2 / 1e6:.6g}")
        print(f"p2_ratio_fit_{case} = {p2 / fu:.6g}")
        ratios[case] = p2 / fu
        worst_res = max(worst_res, res)
    if bad:
        return 1
    print(f"p2_ratio_fit = {min(ratios.values()):.6g}")
    print(f"p2_fit_res_pct = {worst_res * 100:.4g}")
    return 0


def refused(text):
    """True if the deck printed pm_deg = -180 (its refusal of a loop without the negative-feedback sign), in any of
    ngspice's number formats (it prints -1.800000000e+02)."""
    for m in re.finditer(r"(?m)^pm_deg\s*=\s*(\S+)\s*$", text):
        try:
            if float(m.group(1)) == -180.0:
                return True
        except ValueError:
            pass
    return False


def trimmed_code():
    """The code that the tester's procedure picks at 27 C and 1.2 V under the corner's process (benches/trim_bench.py,
    whole-macro supply current static in track, trim/trim.py). Prints it; raises SimulationFailed when a simulation
    fails or the procedure refuses the part."""
    import trim_bench  # (needs the whole macro's cells in $SIGNOFF_NETLIST)
    picked, _ = trim_bench.trim_search(temp=27, vdd=1.2)
    print(f"cm_p2: the trim procedure picks code {picked['code']} at 27 C, 1.2 V "
          f"(estimate {picked['error_pct']:+.2f}% from 2 uA)")
    print(f"code = {picked['code']}")
    return picked["code"]


def main():
    args = sys.argv[1:]
    trimmed = bool(args) and args[0] == "--trimmed"
    if trimmed:
        args = args[1:]
    if len(args) == 2 and args[0] == "--fit" and not trimmed:
        folder = Path(args[1])
        if not folder.is_dir():
            print(f"cm_p2: {folder} is not a folder", file=sys.stderr)
            return 2
        return fit_folder(folder, [c for c in CASES if (folder / f"cm_loop_t_{c}.txt").exists()] or list(CASES))
    if not args or args[0].startswith("-") or not all("=" in a for a in args[1:]):
        print("\n\n".join(__doc__.split("\n\n")[:2]), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cm_p2: SIGNOFF_DIR is not set: run this bench through signoff (signoff sim/run)", file=sys.stderr)
        return 2
    folder = Path(folder)
    for case in CASES:
        stale = folder / f"cm_loop_t_{case}.txt"
        if stale.exists():
            stale.unlink()
    code = []
    if trimmed:
        import macro
        try:
            code = ["--code", str(trimmed_code())]
        except macro.SimulationFailed as err:
            print(f"cm_p2: {err}", file=sys.stderr)
            return 1
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "from_track.py"), *code, *args], cwd=ROOT,
                         capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        return run.returncode
    if refused(run.stdout):
        print("cm_p2: the deck refused the loop (pm_deg = -180) and wrote no T: no second pole is fitted")
        return 0
    return fit_folder(folder, list(CASES))


if __name__ == "__main__":
    sys.exit(main())
