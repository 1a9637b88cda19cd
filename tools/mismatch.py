#!/usr/bin/env python3
"""Write docs/mismatch.md, the record of `make mc`: the mismatch rows and the output offset over 40 fixed seeds at tt.

Usage: python3 tools/mismatch.py --run "TEXT" [--folder build/mc] [--samples 40] [--out docs/mismatch.md] [--check]
  --run      the words that name the run (printed at the top and beside every figure)
  --folder   what `signoff sim signoff/railtrim.toml gain cm_track trim --corner tt --samples N --out FOLDER` left:
             spec/BENCH/tt_sample_K/ with each sample's log (run.log of a deck, command.log of a command bench)
  --samples  how many samples the run drew (every one must be there: a missing folder is an error)
  --check    write nothing; exit 1 if --out differs from what this folder gives

Run by `make mc` (not part of CI: CI keeps the rows' 8 samples). What it reads, per sample, and what it writes:
- gain (rows gain_err_mc): err_pct, and offset_mv (the output offset, no row);
- cm_track (row cm_track_mc): err_mv, each seed's worst |output CM - vocm| over the six cases, and cm0_mv and cmfs_mv,
  the signed held CM error at vocm = 0.6 V with the output at 0 and at full scale (DR29's sigma at full scale);
- trim (row bias_trim_mc): bias_err_pct after the trim procedure's code, and the code.
For each: count, mean, sigma (sample standard deviation, n - 1), worst (largest |value|), and for a row's figure the
number of samples over its limit (the limit read from the row in signoff/railtrim.toml and the file it includes).
A sample whose log is missing or prints no figure is not dropped: it is listed as failed and counted apart, and the
statistics say over how many samples they were taken. Every sample's values are tabled, failures too.
The file is generated: it says so at its top, with the run and the command that wrote it.
"""
import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "railtrim.toml"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# (bench, log file, figure, what it is, unit, row whose limit applies or None)
FIGURES = [
    ("gain", "run.log", "err_pct", "held-output gain error before trim", "%", "gain_err_mc"),
    ("gain", "run.log", "offset_mv", "output offset (the line's intercept), no row", "mV", None),
    ("cm_track", "run.log", "err_mv", "worst |output CM - vocm| over the six cases", "mV", "cm_track_mc"),
    ("cm_track", "run.log", "cm0_mv", "output CM - vocm, vocm 0.6 V, output at 0 (signed)", "mV", None),
    ("cm_track", "run.log", "cmfs_mv", "output CM - vocm, vocm 0.6 V, output at full scale (signed)", "mV", None),
    ("trim", "command.log", "bias_err_pct", "bias error after trim", "%", "bias_trim_mc"),
    ("trim", "command.log", "code", "the code that the trim procedure picked", "", None),
]


class Missing(Exception):
    """An input is absent or unreadable; the message names it."""


def limits():
    """{row name: (min, max)} of every [[spec]] row of the configuration and its includes."""
    def load(path):
        data = tomllib.loads(path.read_text())
        rows = list(data.get("spec", []))
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            rows += load(ROOT / inc)
        return rows
    try:
        return {r["name"]: (r.get("min"), r.get("max")) for r in load(CONFIG)}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as why:
        raise Missing(f"{CONFIG}: cannot read the rows' limits ({why})")


def figure(log, name):
    """The last value printed as `name = number` in the log, or None when the log prints none."""
    hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", log)
    return float(hits[-1]) if hits else None


def collect(folder, samples):
    """{(bench, figure): [value or None per sample 1..samples]}, and {bench: [why a sample failed or None]}."""
    values, failed = {}, {}
    for bench in dict.fromkeys(f[0] for f in FIGURES):
        base = folder / "spec" / bench
        if not base.is_dir():
            raise Missing(f"{base}: no such folder (did `make mc` run bench {bench}?)")
        extra = sorted(p.name for p in base.glob("tt_sample_*")
                       if not re.fullmatch(r"tt_sample_(\d+)", p.name) or int(p.name.rsplit("_", 1)[1]) > samples)
        if extra:
            raise Missing(f"{base}: sample folders beyond --samples {samples}: {', '.join(extra)}")
        failed[bench] = []
        logs = []
        for k in range(1, samples + 1):
            run = base / f"tt_sample_{k}"
            if not run.is_dir():
                raise Missing(f"{run}: no such folder: the run drew fewer than {samples} samples")
            names = [f[1] for f in FIGURES if f[0] == bench]
            path = run / names[0]
            logs.append(path.read_text(errors="replace") if path.exists() else None)
            failed[bench].append(None if path.exists() else f"{path.name} missing")
        for b, _, name, *_ in FIGURES:
            if b != bench:
                continue
            column = []
            for k, log in enumerate(logs):
                value = figure(log, name) if log is not None else None
                if value is None and failed[bench][k] is None:
                    failed[bench][k] = f"prints no {name}"
                column.append(value)
            values[(bench, name)] = column
    return values, failed


def fmt(value, digits=4):
    if value is None:
        return "failed"
    if value == 0:
        return "0"
    d = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{d}f}"


def over(value, bounds):
    lo, hi = bounds
    return (hi is not None and value > hi) or (lo is not None and value < lo)


def bound_words(bounds, unit):
    lo, hi = bounds
    words = []
    if lo is not None:
        words.append(f"at least {lo}")
    if hi is not None:
        words.append(f"at most {hi}")
    return " and ".join(words) + (f" {unit}" if unit else "")


def generate(folder, samples, run):
    rows = limits()
    values, failed = collect(folder, samples)
    out = ["<!-- Generated by tools/mismatch.py (make mc); do not edit: rerun `make mc` -->",
           "# Mismatch record (make mc)",
           "",
           f"Run: **{run}**. Samples 1 to {samples} of signoff's fixed mismatch draw at the typical corner (tt, 1.2 V, "
           f"27 C; CI's rows draw samples 1 to 8 of the same draw), benches gain, cm_track and trim as the rows "
           f"gain_err_mc, cm_track_mc and bias_trim_mc run them (`signoff sim signoff/railtrim.toml gain cm_track trim "
           f"--corner tt --samples {samples}`). Generated by `tools/mismatch.py` from that run's folders.",
           "",
           "Statistics: mean, sigma (sample standard deviation, n - 1) and worst (largest magnitude) over the samples "
           "whose run printed the figure; a sample that failed is listed, never dropped.",
           "",
           "| figure | what | n | failed | mean | sigma | worst | limit | over the limit |",
           "|---|---|---|---|---|---|---|---|---|"]
    for bench, _, name, what, unit, row in FIGURES:
        column = values[(bench, name)]
        good = [v for v in column if v is not None]
        nfail = len(column) - len(good)
        mean = statistics.fmean(good) if good else None
        sigma = statistics.stdev(good) if len(good) > 1 else None
        worst = max(good, key=abs) if good else None
        if row is not None:
            if row not in rows:
                raise Missing(f"{CONFIG}: no row {row}")
            bounds = rows[row]
            limit = f"{row}: {bound_words(bounds, unit)}"
            count = f"{sum(over(v, bounds) for v in good)} of {len(good)}"
        else:
            limit, count = "no row", ""
        u = f" {unit}" if unit else ""
        out.append(f"| {bench}.{name} | {what} | {len(good)} | {nfail} | {fmt(mean)}{u if mean is not None else ''} | "
                   f"{fmt(sigma)}{u if sigma is not None else ''} | {fmt(worst)}{u if worst is not None else ''} | "
                   f"{limit} | {count} |")
    fails = [(bench, k + 1, why) for bench, whys in failed.items() for k, why in enumerate(whys) if why]
    out += ["", "## Failed samples", ""]
    if fails:
        out += [f"- {bench}, sample {k}: {why}" for bench, k, why in fails]
    else:
        out.append("None: every sample's run printed every figure.")
    out += ["", "## Every sample", "",
            "| sample | " + " | ".join(f"{b}.{n}" for b, _, n, *_ in FIGURES) + " |",
            "|---" * (len(FIGURES) + 1) + "|"]
    for k in range(samples):
        out.append(f"| {k + 1} | " + " | ".join(fmt(values[(b, n)][k]) for b, _, n, *_ in FIGURES) + " |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="the words that name the run")
    ap.add_argument("--folder", default="build/mc", type=Path)
    ap.add_argument("--samples", default=40, type=int)
    ap.add_argument("--out", default="docs/mismatch.md", type=Path)
    ap.add_argument("--check", action="store_true")
    args = ap.parse_args(argv)
    if args.samples < 2:
        print("mismatch: --samples must be 2 or more (a sigma needs two samples)", file=sys.stderr)
        return 2
    if not args.run.strip():
        print("mismatch: --run must name the run", file=sys.stderr)
        return 2
    try:
        text = generate(args.folder, args.samples, args.run)
    except Missing as why:
        print(f"mismatch: {why}", file=sys.stderr)
        return 1
    if args.check:
        same = args.out.exists() and args.out.read_text() == text
        print(f"mismatch: {args.out} {'matches' if same else 'differs from'} {args.folder}")
        return 0 if same else 1
    args.out.write_text(text)
    print(f"mismatch: wrote {args.out} from {args.folder} ({args.samples} samples)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
