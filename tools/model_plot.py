#!/usr/bin/env python3
"""docs/model-hold.png: the behavioural model against the transistors, from a model bench run (generated file).

Reads wave_transistors.txt and wave_model.txt (v(outd), written by benches/model.py into its run folder; default the
folder of `signoff sim signoff/railtrim.toml model --corner tt`) and draws the first two periods of function's
sequence (-0.3 V, then +0.3 V) and the difference model - transistors in each hold. `make model-plot`.
"""
import argparse
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/railtrim.sim.model/spec/model/tt"


def load(path):
    if not path.exists():
        sys.exit(f"model_plot: {path} is missing: run the model bench first")
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", type=Path, default=RUN)
    ap.add_argument("--out", type=Path, default=ROOT / "docs/model-hold.png")
    args = ap.parse_args()
    tt, vt = load(args.run / "wave_transistors.txt")
    tm, vm = load(args.run / "wave_model.txt")
    stamp = datetime.datetime.fromtimestamp((args.run / "wave_model.txt").stat().st_mtime,
                                            datetime.timezone.utc).strftime("%Y-%m-%d")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    keep_t = tt <= 2e-6
    keep_m = tm <= 2e-6
    ax1.plot(tt[keep_t] * 1e6, vt[keep_t], label="transistors (extracted core)", lw=1.6)
    ax1.plot(tm[keep_m] * 1e6, vm[keep_m], "--", label="model (d_cosim, Verilator)", lw=1.2)
    ax1.set_ylabel("outp - outn (V)")
    ax1.legend(loc="upper left", fontsize=8)
    ax1.grid(alpha=0.3)
    # the difference in each hold, on the transistors' time points
    diff_t, diff = [], []
    for start in (0.51e-6, 1.51e-6):
        sel = (tt >= start) & (tt <= start + 0.48e-6)
        diff_t.append(tt[sel])
        diff.append(np.interp(tt[sel], tm, vm) - vt[sel])
    for t, d in zip(diff_t, diff):
        ax2.plot(t * 1e6, d * 1e3, color="C2", lw=1)
    ax2.axvline(0.96, color="grey", lw=0.8, ls=":")
    ax2.axvline(1.96, color="grey", lw=0.8, ls=":")
    ax2.set_ylim(-2, 2)
    ax2.set_ylabel("model - transistors (mV)")
    ax2.set_xlabel("time (us); dotted: 450 ns into hold, where model.err_mv is read")
    ax2.grid(alpha=0.3)
    fig.suptitle(f"railtrim: held output, model against transistors (signoff sim model, {args.run.name}, {stamp})",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    print(f"model_plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
