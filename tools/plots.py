#!/usr/bin/env python3
"""Draw the datasheet's curves (docs/*.png) from the run folders of a signoff run of signoff/railtrim.toml.

Usage: python3 tools/plots.py --run "TEXT" [BUILD] [--out docs]
  BUILD  the run's railtrim folder (default build/signoff/railtrim), holding spec/BENCH/CORNER/ as `signoff run`
         leaves it (a `signoff sim` folder, build/signoff/railtrim.sim.BENCH, has the same spec/ tree)
  --run  the words that name the run (e.g. "the clean-clone .ci/run at commit d49cdbf, 2026-12-25"); every PNG's
         title ends with them, so that each plot says which run made it

Run by `make datasheet` (and `make model-plot` for the model's plot alone). The PNGs are generated files: commit them with this script. Each PNG also
names this generator in its PNG text (Software). What each plot reads (files that the benches write into their run
folders; the bench's header says what each file is for):
  held-error.png  gain:       each run's log, the held outputs ho0..ho4 at the 5 input levels that gain.sp measures
                              (every corner, the 1.08 V / 85 C points and the mismatch samples that the run holds)
  settle.png      settle:     settle_wave.txt (benches/settle.py): the output during each 450 ns hold against its
                              5 us reference
  cm-loop.png     cm_loop:    cm_loop_t_<case>.txt (benches/cm_loop.sp): T(f) of the track case and both hold cases
  dm-loop.png     dm_loop:    dm_loop_t_<case>.txt (benches/dm_loop.sp): T(f) of the three hold cases
  bias-code.png   bias_code:  each run's log, the printed ibias_c0_ua..ibias_c15_ua and ibias_1p08/1p20/1p32_ua
  model-hold.png  model:      wave_transistors.txt and wave_model.txt (benches/model.py) of the tt run: v(outd) of the
                              transistors and of the model on function's sequence, the first two periods
A missing run folder, file or figure is an error that names it: no plot is drawn blank or from part of its data.
"""
import argparse
import bisect
import math
import os
import re
import sys
import tempfile
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GENERATOR = "tools/plots.py"
LEVELS_V = [-0.3, -0.15, 0.0, 0.15, 0.3]  # gain.sp's differential input levels, in the order of ho0..ho4
CM_CASES = {"t0": "track, 0 V", "h0": "hold, 0 V", "hf": "hold, full scale"}
DM_CASES = {"zero": "0 V", "pos": "+0.3 V", "neg": "-0.3 V"}
CORNER_STYLE = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
AT_STYLE = {"tt": "tab:olive", "ss_cold": "tab:cyan", "ff_hot": "tab:orange"}  # a corner's process at another point
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class Missing(Exception):
    """An input that a plot needs is absent or unreadable; the message names it."""


def runs(build, bench):
    """{folder name: path} of a bench's run folders (spec/BENCH/*); none at all is an error."""
    base = build / "spec" / bench
    if not base.is_dir():
        raise Missing(f"{base}: no run folder of bench {bench}")
    found = {p.name: p for p in sorted(base.iterdir()) if p.is_dir()}
    if not found:
        raise Missing(f"{base}: bench {bench} has no run")
    return found


def label(folder):
    """A run folder's name as a legend entry: tt, ss_cold, tt sample 3, tt at 85 C 1.08 V."""
    m = re.fullmatch(r"(\w+?)_temp_([-\d.]+)_vdd_([\d.]+)", folder)
    if m:
        return f"{m.group(1)} process, {m.group(2)} C, {m.group(3)} V"
    m = re.fullmatch(r"(\w+?)_sample_(\d+)", folder)
    if m:
        return f"{m.group(1)} sample {m.group(2)}"
    return folder


def colour(folder):
    for corner, c in (AT_STYLE if "_temp_" in folder else CORNER_STYLE).items():
        if folder.startswith(corner):
            return c
    return "grey"


def printed(log, names):
    """The values that a run's log printed as 'name = number' (the last of each), all of them or an error."""
    if not log.exists():
        raise Missing(f"{log}: no such log")
    text = log.read_text(errors="replace")
    values = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*(?:$|\s)", text)
        if not hits:
            raise Missing(f"{log}: prints no {name}")
        value = float(hits[-1])
        if not math.isfinite(value):
            raise Missing(f"{log}: {name} is not a finite number")
        values[name] = value
    return values


def table(path, columns):
    """Rows of a whitespace-separated numeric file (comment lines '#'), each with at least `columns` numbers."""
    if not path.exists():
        raise Missing(f"{path}: no such file (the bench writes it; was this run made by the current bench?)")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(v) for v in line.split()]
        except ValueError:
            raise Missing(f"{path}, line {n}: not numbers") from None
        if len(row) < columns or not all(math.isfinite(v) for v in row):
            raise Missing(f"{path}, line {n}: {len(row)} values where {columns} are needed")
        rows.append(row)
    if len(rows) < 5:
        raise Missing(f"{path}: {len(rows)} rows")
    return rows


def header_value(path, name):
    m = re.search(rf"(?m)^#\s*{re.escape(name)}\s*=\s*{NUMBER}", path.read_text())
    if not m:
        raise Missing(f"{path}: no '# {name} = ...' line")
    return float(m.group(1))


def finish(fig, out, name, title, run):
    width = int(fig.get_figwidth() * 14)  # characters that fit across the figure at this font size
    fig.suptitle("\n".join(textwrap.wrap(title, width) + textwrap.wrap(run, width)), fontsize=9)
    fig.tight_layout()
    path = out / name
    fig.savefig(path, dpi=100, metadata={"Software": f"generated by {GENERATOR} (make datasheet); do not edit"})
    plt.close(fig)


def held_error(build, out, run):
    """Left: the corners (no mismatch); right: the mismatch samples, whose held error is mostly the OTA's offset,
    which the flip-around holds at the output (not a row; the datasheet states its sigma)."""
    fig, (corners, samples) = plt.subplots(1, 2, figsize=(9, 4.0))
    drawn = {corners: 0, samples: 0}
    for folder, path in runs(build, "gain").items():
        v = printed(path / "run.log", [f"ho{k}" for k in range(5)])
        err = [1000 * (v[f"ho{k}"] - x) for k, x in enumerate(LEVELS_V)]
        ax = samples if "_sample_" in folder else corners
        ax.plot(LEVELS_V, err, marker="o", ms=3, color=colour(folder) if ax is corners else None, lw=1.2,
                ls=":" if "_temp_" in folder else "-", label=label(folder))
        drawn[ax] += 1
    if not drawn[corners]:
        raise Missing(f"{build / 'spec' / 'gain'}: no corner run (only mismatch samples)")
    corners.set_title("corners", fontsize=8)
    samples.set_title("mismatch samples at tt (offset included)" if drawn[samples] else "no mismatch samples in this run",
                      fontsize=8)
    for ax in (corners, samples):
        ax.set_xlabel("differential input (V), read 450 ns into hold")
        ax.set_ylabel("held output - input (mV)")
        ax.grid(True, alpha=0.3)
        if drawn[ax]:
            ax.legend(fontsize=6)
    finish(fig, out, "held-error.png", "held error against input level (bench gain, nominal code, before trim)", run)


def settle(build, out, run):
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for folder, path in runs(build, "settle").items():
        wave = path / "settle_wave.txt"
        rows = table(wave, 3)
        ref = {"up": header_value(wave, "up_5us_v"), "down": header_value(wave, "down_5us_v")}
        t = [r[0] for r in rows]
        for col, step, ls in ((1, "up", "-"), (2, "down", "--")):
            err = [max(abs(r[col] - ref[step]) * 1000, 1e-6) for r in rows]
            ax.semilogy(t, err, color=colour(folder), ls=ls, lw=1.2, label=f"{label(folder)}, step {step}")
    ax.axhline(0.6, color="k", lw=0.8)
    ax.text(5, 0.7, "limit 0.6 mV at 450 ns", fontsize=7)
    ax.axvline(450, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time into hold (ns)")
    ax.set_ylabel("|held output - output after a 5 us hold| (mV)")
    ax.set_xlim(0, 450)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_ylim(top=ax.get_ylim()[1] * 300)  # room above the curves for the legend
    ax.legend(fontsize=6, ncol=3, loc="upper right")
    finish(fig, out, "settle.png", "settling of the held output, 0.6 V differential steps, after trim (bench settle)",
           run)


def loop(build, out, run, bench, cases, name, title, hold_from=None):
    fig, (mag, ph) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    styles = ["-", "--", ":"]
    for folder, path in runs(build, bench).items():
        for (case, words), ls in zip(cases.items(), styles):
            rows = table(path / f"{bench}_t_{case}.txt", 4)
            f = [r[0] for r in rows]
            mag.semilogx(f, [r[1] for r in rows], color=colour(folder), ls=ls, lw=1.1, label=f"{label(folder)}, {words}")
            ph.semilogx(f, [r[3] for r in rows], color=colour(folder), ls=ls, lw=1.1)
    mag.axhline(0, color="k", lw=0.6)
    ph.axhline(-180, color="k", lw=0.6)
    if hold_from:
        for ax in (mag, ph):
            ax.axvline(hold_from, color="k", lw=0.6, ls=":")
        mag.text(hold_from * 1.2, mag.get_ylim()[0] + 5, "hold cases: gain and margin read above 10 kHz,\n"
                 "above the pole of x's 1 GOhm DC path", fontsize=6)
    mag.set_ylabel("|T| (dB)")
    ph.set_ylabel("phase of T (deg)")
    ph.set_xlabel("frequency (Hz)")
    for ax in (mag, ph):
        ax.grid(True, which="both", alpha=0.3)
    mag.legend(fontsize=6, ncol=3)
    finish(fig, out, name, title, run)


def bias_code(build, out, run):
    fig, (codes, supply) = plt.subplots(1, 2, figsize=(8, 3.8), gridspec_kw={"width_ratios": [2, 1]})
    for folder, path in runs(build, "bias_code").items():
        v = printed(path / "run.log", [f"ibias_c{k}_ua" for k in range(16)] +
                    ["ibias_1p08_ua", "ibias_1p20_ua", "ibias_1p32_ua", "ibias_nom_ua"])
        codes.plot(range(16), [v[f"ibias_c{k}_ua"] for k in range(16)], marker="o", ms=3, color=colour(folder),
                   label=label(folder))
        supply.plot([1.08, 1.20, 1.32], [v["ibias_1p08_ua"], v["ibias_1p20_ua"], v["ibias_1p32_ua"]], marker="o",
                    color=colour(folder), label=label(folder))
    codes.axhspan(2 * 0.96, 2 * 1.04, color="grey", alpha=0.2, label="2 uA +-4%")
    codes.set_xlabel("trim code (t3..t0)")
    codes.set_ylabel("bias current (uA), corner's supply")
    supply.set_xlabel("supply (V)")
    supply.set_ylabel("bias current at the nominal code (uA)")
    for ax in (codes, supply):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    finish(fig, out, "bias-code.png", "bias current against trim code and supply (bench bias_code, bias cell)", run)


def model_hold(build, out, run):
    """The behavioural model against the transistors on function's sequence (bench model, tt): the first two
    periods (-0.3 V, then +0.3 V) and the difference model - transistors in each hold."""
    folder = runs(build, "model").get("tt")
    if folder is None:
        raise Missing(f"{build / 'spec' / 'model'}: no run at tt")
    trans = table(folder / "wave_transistors.txt", 2)
    model = table(folder / "wave_model.txt", 2)
    fig, (wave, diff) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for rows, words, ls, lw in ((trans, "transistors (extracted core)", "-", 1.6), (model, "model (d_cosim, Verilator)",
                                                                                    "--", 1.2)):
        shown_rows = [r for r in rows if r[0] <= 2e-6]
        wave.plot([r[0] * 1e6 for r in shown_rows], [r[1] for r in shown_rows], ls=ls, lw=lw, label=words)
    wave.set_ylabel("outp - outn (V)")
    wave.legend(loc="upper left", fontsize=8)
    tm, vm = [r[0] for r in model], [r[1] for r in model]
    for start in (0.51e-6, 1.51e-6):   # hld rises at 510 ns of each period
        sel = [r for r in trans if start <= r[0] <= start + 0.48e-6]
        diff.plot([r[0] * 1e6 for r in sel], [(interp(r[0], tm, vm) - r[1]) * 1e3 for r in sel], color="C2", lw=1)
    for t in (0.96, 1.96):
        diff.axvline(t, color="grey", lw=0.8, ls=":")
    diff.set_ylim(-2, 2)
    diff.set_ylabel("model - transistors (mV)")
    diff.set_xlabel("time (us); dotted: 450 ns into hold, where model.err_mv is read")
    for ax in (wave, diff):
        ax.grid(True, alpha=0.3)
    finish(fig, out, "model-hold.png", "held output, behavioural model against transistors (bench model, tt)", run)


def interp(t, ts, vs):
    """v at t, linear between the points of (ts, vs) (ts rising)."""
    k = bisect.bisect_left(ts, t)
    if k <= 0:
        return vs[0]
    if k >= len(ts):
        return vs[-1]
    t0, t1 = ts[k - 1], ts[k]
    return vs[k - 1] if t1 == t0 else vs[k - 1] + (vs[k] - vs[k - 1]) * (t - t0) / (t1 - t0)


PLOTS = {
    "held-error": held_error,
    "settle": settle,
    "cm-loop": lambda b, o, r: loop(b, o, r, "cm_loop", CM_CASES, "cm-loop.png",
                                    "common-mode loop gain T(f), Middlebrook at ctl_o/ctl_i (bench cm_loop)", hold_from=1e4),
    "dm-loop": lambda b, o, r: loop(b, o, r, "dm_loop", DM_CASES, "dm-loop.png",
                                    "differential loop gain T(f) in hold, held output difference (bench dm_loop)"),
    "bias-code": bias_code,
    "model-hold": model_hold,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("build", nargs="?", default="build/signoff/railtrim", help="the run's railtrim folder")
    parser.add_argument("--run", required=True, help="the words that name the run, printed on every plot")
    parser.add_argument("--out", default="docs", help="folder for the PNGs")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), help="draw only these plots")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    build, out = Path(args.build), Path(args.out)
    failed = []
    # every plot is drawn into a scratch folder first, and the PNGs replace docs/'s only when all of them were drawn:
    # a failed input leaves the committed set as it was, never half from one run and half from another
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        for name in args.only or PLOTS:
            try:
                PLOTS[name](build, Path(scratch), f"run: {args.run}")
            except Missing as why:
                failed.append(f"{name}: {why}")
        if not failed:
            for png in sorted(Path(scratch).glob("*.png")):
                os.replace(png, out / png.name)
                print(f"plots: {out / png.name}")
    for line in failed:
        print(f"plots: ERROR {line}; no PNG was replaced", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
