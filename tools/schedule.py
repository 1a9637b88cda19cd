#!/usr/bin/env python3
"""The check's schedule: what each part of a `signoff run` cost, in core-seconds, read from its run folder.

usage: tools/schedule.py [--sum] FOLDER [FOLDER ...]   (each a signoff run folder, e.g. build/signoff/railtrim)
       --sum: each folder's sum and the whole sum only, without the tables (make test prints it after the
       configurations' own tables)

For each folder it prints a table and the sum in core-seconds (DR28: the whole schedule's aim is 10,000):
- each bench: its runs (spec/BENCH/RUN/) with their seconds. A deck run is one ngspice process: its run.log is
  opened as the process starts and last written as it ends (after the bench's post script), so its seconds are
  the log's last write less its birth (statx). A command run (command.log) counts the ngspice runs it made
  (X.sp written just before ngspice starts, X.log at or after its end; several may run at once) plus the rest of
  its wall time outside them; a command with no ngspice run counts its wall time as one core.
- extraction: the logs under cells/ (Magic's extraction and netgen's comparison, one process each); where the
  configuration runs LVS or pex as checks, that work is inside their seconds and is shown, not added.
- the checks' own seconds from report.json (checks.NAME.seconds, wall time): DRC, LVS and pex where the
  configuration has them; the others are shown for reference, since their work is the runs above.
- each [[fault]] (faults/NAME/): its patch and build, and its rerun, a nested signoff run folder (run/), summed
  the same way.
Any section that cannot be read is an error (exit 1), never a zero: a missing or unreadable report.json, a run
folder with no log, a log whose birth time the file system does not give, a check without seconds, a fault whose
rerun left no report.
"""
import json
import subprocess
import sys
from pathlib import Path

DRAWN_CHECKS = ("drc", "lvs", "pex")   # single-threaded tools whose check seconds are their own core-seconds


class Unreadable(Exception):
    pass


def times(paths):
    """{path: (birth, last write)} in seconds, from stat(1) (statx): Python's os.stat has no birth time on Linux."""
    paths = [str(p) for p in paths]
    if not paths:
        return {}
    done = subprocess.run(["stat", "-c", "%W %.9Y %n", "--", *paths], capture_output=True, text=True)
    if done.returncode != 0:
        raise Unreadable(f"stat failed: {done.stderr.strip()[:300]}")
    out = {}
    for line in done.stdout.splitlines():
        birth, last, name = line.split(" ", 2)
        if birth in ("0", "-", "?"):
            raise Unreadable(f"{name}: the file system gives no birth time")
        out[name] = (float(birth), float(last))
    return out


def span(path):
    birth, last = times([path])[str(path)]
    return max(0.0, last - birth)


def union(intervals):
    total, end = 0.0, None
    for a, b in sorted(intervals):
        if end is None or a > end:
            total += b - a
            end = b
        elif b > end:
            total += b - end
            end = b
    return total


def run_seconds(folder):
    """(core-seconds, wall seconds, ngspice runs, kind) of one bench run folder."""
    if (folder / "command.log").is_file():
        command = folder / "command.log"
        birth, last = times([command])[str(command)]
        spans = []
        for log in sorted(folder.glob("*.log")):
            deck = log.with_suffix(".sp")
            if log.name == "command.log" or not deck.is_file():
                continue
            start, end = deck.stat().st_mtime, log.stat().st_mtime
            if end < start:
                raise Unreadable(f"{log}: written before its deck {deck.name}")
            spans.append((start, end))
        wall = max(0.0, last - birth)
        inside = union([(max(a, birth), min(b, last)) for a, b in spans if min(b, last) > max(a, birth)])
        core = sum(b - a for a, b in spans) + max(0.0, wall - inside)
        return core, wall, len(spans), "command"
    if (folder / "run.log").is_file():
        wall = span(folder / "run.log")
        return wall, wall, 1, "deck"
    raise Unreadable(f"{folder}: a bench run folder with neither run.log nor command.log")


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        if not isinstance(checks, dict):
            raise TypeError("checks is not a table")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Unreadable(f"{path}: {error}") from None
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)):
            raise Unreadable(f"{path}: check {name} has no seconds")
    return report


def schedule(folder):
    """{'report', 'benches': {bench: [(run, core, wall, n_ngspice, kind)]}, 'extraction': [(name, s)],
    'drawn': [(check, s)], 'faults': [(name, setup_s, nested)], 'total': core-seconds}."""
    folder = Path(folder)
    report = read_report(folder)
    out = {"folder": folder, "report": report, "benches": {}, "extraction": [], "drawn": [], "faults": []}
    spec = folder / "spec"
    if spec.is_dir():
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            if not runs:
                raise Unreadable(f"{bench}: a bench folder with no run")
            out["benches"][bench.name] = [(run.name, *run_seconds(run)) for run in runs]
    elif report["checks"].get("spec", {}).get("status") not in (None, "n/a", "skipped"):
        raise Unreadable(f"{folder}: report.json has a spec check but the folder has no spec/")
    cells = folder / "cells"
    if cells.is_dir():
        logs = sorted(cells.glob("*/*.log"))
        stamps = times(logs)
        for log in logs:
            birth, last = stamps[str(log)]
            out["extraction"].append((f"{log.parent.name}/{log.name}", max(0.0, last - birth)))
    for name in DRAWN_CHECKS:
        check = report["checks"].get(name)
        if check and check.get("status") not in ("n/a", "skipped"):
            out["drawn"].append((name, float(check["seconds"])))
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
            setup = sum(span(fault / f"{step}.log") for step in ("patch", "build") if (fault / f"{step}.log").is_file())
            nested = None
            if (fault / "run.log.cmd").is_file() or (fault / "run").is_dir():
                nested = schedule(fault / "run")
            elif not (fault / "command.log").is_file() and not (fault / "build.log").is_file():
                raise Unreadable(f"{fault}: a fault folder with no build, rerun or command log")
            if (fault / "command.log").is_file():
                setup += span(fault / "command.log")
            out["faults"].append((fault.name, setup, nested))
    # Where LVS or pex ran as checks, the extraction under cells/ is their work and their seconds hold it.
    out["extraction_in_checks"] = any(name in ("lvs", "pex") for name, _ in out["drawn"])
    extraction = 0.0 if out["extraction_in_checks"] else sum(s for _, s in out["extraction"])
    out["total"] = (sum(core for runs in out["benches"].values() for _, core, *_ in runs)
                    + extraction + sum(s for _, s in out["drawn"])
                    + sum(setup + (nested["total"] if nested else 0.0) for _, setup, nested in out["faults"]))
    return out


def table(result, indent=""):
    lines = []
    report = result["report"]
    lines.append(f"{indent}== {result['folder']} (report.json: {report.get('name', '?')}, "
                 f"verdict {report.get('verdict', '?')})")
    if result["benches"]:
        lines.append(f"{indent}{'bench':<16}{'runs':>5}{'core-s':>10}  "
                     "each run: core-s (wall s, ngspice runs if a command)")
        for bench, runs in result["benches"].items():
            core = sum(r[1] for r in runs)
            each = ", ".join(f"{name} {c:.0f}" + (f" ({w:.0f} s, {n})" if kind == "command" else "")
                             for name, c, w, n, kind in runs)
            lines.append(f"{indent}{bench:<16}{len(runs):>5}{core:>10.0f}  {each}")
    for name, seconds in result["drawn"]:
        lines.append(f"{indent}{name.upper() + ' (check)':<21}{seconds:>10.0f}")
    if result["extraction"]:
        held = result["extraction_in_checks"]
        seconds = "(in LVS/PEX)" if held else f"{sum(s for _, s in result['extraction']):.0f}"
        lines.append(f"{indent}{'extraction':<21}{seconds:>10}  "
                     + ", ".join(f"{n} {s:.0f}" for n, s in result["extraction"]))
    for name, setup, nested in result["faults"]:
        rerun = nested["total"] if nested else 0.0
        lines.append(f"{indent}{'fault ' + name:<21}{setup + rerun:>10.0f}  "
                     f"patch and build {setup:.0f}, rerun {rerun:.0f}")
        if nested:
            lines.extend(table(nested, indent + "    "))
    walls = ", ".join(f"{name} {check['seconds']:.0f}" for name, check in report["checks"].items()
                      if check.get("status") not in ("n/a",))
    lines.append(f"{indent}checks' wall seconds (report.json, for reference): {walls}")
    if report.get("not_run"):
        lines.append(f"{indent}note: not run in this folder (a partial run): {', '.join(map(str, report['not_run']))}")
    lines.append(f"{indent}sum {result['total']:.0f} core-seconds")
    return lines


def main(argv):
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__)
        return 0 if argv else 2
    only_sum = argv[0] == "--sum"
    folders = argv[1:] if only_sum else argv
    if not folders:
        print(__doc__)
        return 2
    total = 0.0
    try:
        for folder in folders:
            result = schedule(folder)
            if only_sum:
                print(f"== {result['folder']}: {result['total']:.0f} core-seconds")
            else:
                print("\n".join(table(result)))
            total += result["total"]
    except Unreadable as error:
        print(f"schedule: {error}", file=sys.stderr)
        return 1
    if len(folders) > 1 or only_sum:
        print(f"== all: {total:.0f} core-seconds (aim: 10,000; DR28)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
