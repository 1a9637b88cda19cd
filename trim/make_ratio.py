#!/usr/bin/env python3
"""Generator of trim/mirror_ratio.json: the mirror ratio IDD/I_bias that the trim procedure converts with.

Run as `make ratio` (python3 trim/make_ratio.py); `make ratio-check` (--check) regenerates it into the build folder
and fails if the committed file differs from it by more than 0.1% at any code (a design change without `make ratio`).
It asks signoff to run the bench `ratio` (this same file, as a command bench) at the typical corner on the
schematic with no mismatch: the whole macro static in track (trk = trk_e = 1, hld = 0, the tester's state, DR12)
at 1.2 V and 27 C, at each code 0..15. The bench writes
IDD/I_bias for each code to its folder, and this script copies it to trim/mirror_ratio.json (committed).
"""
import glob
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def bench():
    import macro
    try:
        sweep = macro.sweep_codes(temp=27, vdd=1.2)
    except macro.SimulationFailed as why:
        print(f"ratio bench: {why}", file=sys.stderr)
        return 1
    ratio = {str(code): idd / ibias for code, (idd, ibias) in sorted(sweep.items())}
    data = {"generated_by": "trim/make_ratio.py (make ratio): typical schematic, static track, 1.2 V, 27 C",
            "ratio": ratio,
            "idd_ua": {str(c): v[0] for c, v in sorted(sweep.items())},
            "ibias_ua": {str(c): v[1] for c, v in sorted(sweep.items())}}
    Path(macro.env("SIGNOFF_DIR"), "mirror_ratio.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"ratio_min = {min(ratio.values()):.5f}")
    print(f"ratio_max = {max(ratio.values()):.5f}")
    return 0


CHECK_PCT = 0.1


def main(check=False):
    done = subprocess.run(["signoff", "sim", "signoff/railtrim.toml", "ratio", "--corner", "tt", "--samples", "0",
                           "--schematic"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    found = glob.glob(str(ROOT / "build/signoff/railtrim.sim.ratio/**/mirror_ratio.json"), recursive=True)
    if done.returncode != 0 or len(found) != 1:
        print(done.stderr, file=sys.stderr, end="")
        print("make_ratio: the ratio bench gave no mirror_ratio.json; trim/mirror_ratio.json is unchanged", file=sys.stderr)
        return 1
    fresh = Path(found[0]).read_text()
    if check:
        committed = json.loads((ROOT / "trim" / "mirror_ratio.json").read_text())["ratio"]
        built = json.loads(fresh)["ratio"]
        if sorted(committed) != sorted(built):
            print("make_ratio: trim/mirror_ratio.json lists other codes than a fresh one: run `make ratio`", file=sys.stderr)
            return 1
        worst = max(abs(committed[code] / built[code] - 1) * 100 for code in built)
        print(f"make_ratio: the committed mirror ratio is within {worst:.3f}% of a fresh one (bound {CHECK_PCT}%)")
        if worst > CHECK_PCT:
            print("make_ratio: trim/mirror_ratio.json is stale: run `make ratio` and commit it", file=sys.stderr)
            return 1
        return 0
    (ROOT / "trim" / "mirror_ratio.json").write_text(fresh)
    print("make_ratio: wrote trim/mirror_ratio.json")
    return 0


if __name__ == "__main__":
    if os.environ.get("SIGNOFF_DIR"):
        sys.exit(bench())
    sys.exit(main(check="--check" in sys.argv[1:]))
