#!/usr/bin/env python3
"""trim: the production trim of the bias current, as the tester does it, on the whole macro (rows bias_trim, bias_trim_mc).

1. The macro static in track (trk = trk_e = 1, hld = 0: DR12) at 1.2 V and 27 C (the row's `at`) under the corner's
   process: whole-macro supply current at every code 0..15, written as a tester's log (tester_log.csv).
2. The trim procedure (trim/trim.py, with the committed mirror ratio) picks the code.
3. At that code, the bias current from 1.08 to 1.32 V at 27 C; bias_err_pct = worst |I_bias / 2 uA - 1| in %.
Prints code, the procedure's estimate and the simulated bias at each supply; exits non-zero, printing no
bias_err_pct, if a simulation fails or the procedure refuses the part.
"""
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro  # noqa: E402

TARGET_UA = 2.0
SUPPLIES = (1.08, 1.2, 1.32)


def trim_search(temp=None, vdd=None):
    """Steps 1 and 2: the code that the tester's procedure picks, and the data behind it."""
    sweep = macro.sweep_codes(temp=temp, vdd=vdd)
    folder = Path(macro.env("SIGNOFF_DIR"))
    log = folder / "tester_log.csv"
    log.write_text("# whole-macro supply current, static track, written by benches/trim_bench.py\ncode,idd_ua\n"
                   + "".join(f"{code},{idd:.6f}\n" for code, (idd, _) in sorted(sweep.items())))
    done = subprocess.run([sys.executable, str(macro.ROOT / "trim" / "trim.py"), str(log), "--json"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise macro.SimulationFailed(f"the trim procedure refused the part: {done.stderr.strip()}")
    return json.loads(done.stdout), sweep


def main():
    try:
        picked, sweep = trim_search()
        code = picked["code"]
        biases = {}
        for vdd in SUPPLIES:
            values = macro.sweep_codes([code], vdd=vdd)
            biases[vdd] = values[code][1]
    except macro.SimulationFailed as why:
        print(f"trim bench: {why}", file=sys.stderr)
        return 1
    for c, (idd, ibias) in sorted(sweep.items()):
        print(f"# code {c}: idd {idd:.4f} uA, ibias {ibias:.4f} uA")
    print(f"code = {code}")
    print(f"estimate_err_pct = {picked['error_pct']:.4f}")
    for vdd, ibias in biases.items():
        print(f"ibias_{int(round(vdd * 100))}_ua = {ibias:.5f}")
    print(f"bias_err_pct = {max(abs(i / TARGET_UA - 1) * 100 for i in biases.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
