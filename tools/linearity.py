#!/usr/bin/env python3
"""make linearity: the behavioural model over long records, written to docs/linearity.md (a generated file).

The model (model/railtrim_th.sv) runs in a plain SystemVerilog bench (model/linearity_tb.sv), compiled by Verilator
into build/linearity, with the parameters that the model bench measured on the transistors (model_params.txt of a
`signoff sim signoff/railtrim.toml model --corner tt` run; `make linearity` makes that run first):
  - a 1024-code ramp over the 0.6 V differential full scale: INL and DNL of the held output, 450 ns into hold;
  - a 4096-sample coherent sine (1967 cycles: 480.2 kHz at 1 MS/s, 0.5 Vpp differential): SFDR and SNDR.
The file records the figures, the parameters and their source (the run's folder, corner, time and commit), and a
failure as well: any failed step writes its reason there and exits non-zero.
"""
import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "build/signoff/railtrim.sim.model/spec/model/tt/model_params.txt"
OUT = ROOT / "docs/linearity.md"
BUILD = ROOT / "build/linearity"
# the model's parameters as the model bench names them, and their module parameters (-G): benches/model.py's map
sys.path.insert(0, str(ROOT / "benches"))
from model import G_NAMES as NAMES  # noqa: E402
RAMP_N, SINE_N, SINE_CYCLES, SINE_AMP = 1024, 4096, 1967, 0.25
FS_V = 0.6
LSB10_UV = FS_V / 1024 * 1e6


class Failed(Exception):
    pass


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return head + (" with uncommitted changes" if dirty else "")


def read_params(path):
    if not path.exists():
        raise Failed(f"no model parameters at {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: "
                     "run the model bench first (signoff sim signoff/railtrim.toml model --corner tt)")
    text = path.read_text()
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}
    missing = [k for k in NAMES if k not in values]
    if missing:
        raise Failed(f"{path} lacks {', '.join(missing)}")
    header = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return values, header, stamp


def run_record(name, params, record, nsamp, extra=()):
    """Builds and runs the bench for one record; returns rows (k, vin_uv, dout_uv)."""
    if shutil.which("verilator") is None:
        raise Failed("verilator is not installed")
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    args = [f"-G{NAMES[k]}={params[k]:.12g}" for k in NAMES]
    args += [f"-GRECORD={record}", f"-GNSAMP={nsamp}", *extra]
    build = subprocess.run(["verilator", "--binary", "--timing", "--top-module", "linearity_tb", "-Wno-fatal",
                            *args, str(ROOT / "model/linearity_tb.sv"), str(ROOT / "model/railtrim_th.sv")],
                           cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise Failed(f"the Verilator build of the {name} record failed (build/linearity/{name}/build.log)")
    run = subprocess.run(["./obj_dir/Vlinearity_tb"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "record.txt").exists():
        raise Failed(f"the {name} record did not run to its end (build/linearity/{name}/run.log)")
    rows, conflicts = [], None
    for line in (folder / "record.txt").read_text().splitlines():
        if line.startswith("# conflicts"):
            conflicts = int(line.split()[-1])
        elif line.strip():
            rows.append(tuple(int(v) for v in line.split()))
    if len(rows) != nsamp or conflicts is None:
        raise Failed(f"the {name} record has {len(rows)} of {nsamp} samples")
    if conflicts != 0:
        raise Failed(f"the {name} record met {conflicts} illegal phase states")
    return rows


def ramp(params):
    rows = run_record("ramp", params, 0, RAMP_N)
    x = np.array([r[1] for r in rows], float)
    y = np.array([r[2] for r in rows], float)
    # end-point line and least-squares line through the held outputs against the sampled inputs
    ep = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    inl_ep = y - ep
    slope, icpt = np.polyfit(x, y, 1)
    inl_fit = y - (slope * x + icpt)
    step = (y[-1] - y[0]) / (RAMP_N - 1)
    dnl = np.diff(y) / step - 1
    return {
        "inl_ep_uv": float(np.max(np.abs(inl_ep))),
        "inl_fit_uv": float(np.max(np.abs(inl_fit))),
        "inl_ep_lsb10": float(np.max(np.abs(inl_ep)) / LSB10_UV),
        "dnl_lsb_of_step": float(np.max(np.abs(dnl))),
        "slope": float(slope),
        "intercept_uv": float(icpt),
        "first_uv": (int(x[0]), int(y[0])),
        "last_uv": (int(x[-1]), int(y[-1])),
    }


def sine(params):
    rows = run_record("sine", params, 1, SINE_N, [f"-GCYCLES={SINE_CYCLES}", f"-GAMP_V={SINE_AMP}"])
    y = np.array([r[2] for r in rows], float) * 1e-6
    spec = np.abs(np.fft.rfft(y)) ** 2
    spec[0] = 0.0
    fund = spec[SINE_CYCLES]
    others = spec.copy()
    others[SINE_CYCLES] = 0.0
    spur_bin = int(np.argmax(others))
    return {
        "sfdr_db": float(10 * math.log10(fund / others[spur_bin])) if others[spur_bin] > 0 else float("inf"),
        "spur_bin": spur_bin,
        "sndr_db": float(10 * math.log10(fund / np.sum(others))) if np.sum(others) > 0 else float("inf"),
        "amp_v": float(2 * math.sqrt(fund) / SINE_N),
        "fin_khz": SINE_CYCLES / SINE_N * 1000,
    }


def write(text):
    OUT.write_text(text)
    print(f"linearity: wrote {OUT.relative_to(ROOT)}")


HEAD = """# Linearity of the behavioural model (generated)

Generated by `tools/linearity.py` (`make linearity`) on {date}, at commit {commit}: do not edit by hand.
The model `model/railtrim_th.sv` runs in the plain SystemVerilog bench `model/linearity_tb.sv` (Verilator), on the
standard clock (1 MS/s, figures 450 ns into hold). Not part of CI: records too long for the transistors.
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", type=Path, default=PARAMS, help="model_params.txt of a model bench run")
    ap.add_argument("--failed", help="record that the model bench run failed, with this reason, and exit 1")
    args = ap.parse_args()
    head = HEAD.format(date=now(), commit=commit())
    try:
        if args.failed:
            raise Failed(args.failed)
        params, header, stamp = read_params(args.params)
        r = ramp(params)
        s = sine(params)
    except Failed as why:
        write(head + f"\n## Result: FAILED\n\n{why}\n\nNo figure was recorded by this run.\n")
        print(f"linearity: {why}", file=sys.stderr)
        return 1
    src = args.params.relative_to(ROOT) if args.params.is_relative_to(ROOT) else args.params
    lines = [head, "## Parameters and their source", "",
             f"From `{src}` (written {stamp}), by the model bench: " + "; ".join(header) + ".",
             "`make linearity` makes that run first: `signoff sim signoff/railtrim.toml model --corner tt --samples 0`"
             " (whole macro on transistors, extracted core, nominal code; benches/model.py's block runs).", "",
             "| parameter | value |", "|---|---|"]
    lines += [f"| {k} | {params[k]:.9g} |" for k in NAMES]
    lines += ["", "The model is linear by construction (a gain, an offset, a slew-limited single pole), so these records"
              " show its own resolution (1 uV in and out) and whether every sample settles within 450 ns; the"
              " circuit's distortion is judged on the transistors (the sfdr bench), not here.", "",
              "## Ramp: 1024 codes over the 0.6 V differential full scale", "",
              "| figure | value |", "|---|---|",
              f"| INL, end-point line | {r['inl_ep_uv']:.1f} uV ({r['inl_ep_lsb10']:.4f} LSB of 10 bits, {LSB10_UV:.1f} uV) |",
              f"| INL, least-squares line | {r['inl_fit_uv']:.1f} uV |",
              f"| DNL (of the mean step) | {r['dnl_lsb_of_step']:.4f} |",
              f"| slope, intercept | {r['slope']:.6f}, {r['intercept_uv']:.1f} uV |",
              f"| first and last sample (in, out) | {r['first_uv']} uV, {r['last_uv']} uV |", "",
              f"## Coherent sine: {SINE_N} samples, {SINE_CYCLES} cycles ({s['fin_khz']:.2f} kHz), 0.5 Vpp differential",
              "", "| figure | value |", "|---|---|",
              f"| SFDR | {s['sfdr_db']:.1f} dB (largest spur in bin {s['spur_bin']}) |",
              f"| SNDR | {s['sndr_db']:.1f} dB |",
              f"| held amplitude | {s['amp_v']:.6f} V |", "",
              "## Result: both records ran to their end, with no illegal phase state (no limit is set on these figures)", ""]
    write("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
