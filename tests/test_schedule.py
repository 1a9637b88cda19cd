"""tools/schedule.py on a made-up pair of signoff run folders (tests/cases/schedule/; its README gives the sums)."""
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "schedule"
TOOL = ROOT / "tools" / "schedule.py"

spec = importlib.util.spec_from_file_location("schedule", TOOL)
schedule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schedule)


@pytest.fixture
def tree(tmp_path):
    """A fresh copy of the case, each timed file's last write set to its birth plus its seconds in times.json."""
    out = tmp_path / "signoff"
    shutil.copytree(CASE, out)
    offsets = json.loads((CASE / "times.json").read_text())
    born = schedule.times([out / name for name in offsets])
    start = min(birth for birth, _ in born.values())
    for name, seconds in offsets.items():
        os.utime(out / name, (start + seconds, start + seconds))
    return out


def run(*folders):
    return subprocess.run([sys.executable, str(TOOL), *map(str, folders)], capture_output=True, text=True)


def test_sums(tree):
    railtrim = schedule.schedule(tree / "railtrim")
    gain = {name: core for name, core, *_ in railtrim["benches"]["gain"]}
    assert gain == pytest.approx({"tt": 100, "ss_cold": 50}, abs=1.5)
    (settle,) = railtrim["benches"]["settle"]
    assert settle[1] == pytest.approx(100, abs=1.5)       # 50 + 40 s of ngspice at once, 10 s outside them
    assert settle[3] == 2 and settle[4] == "command"
    (fault,) = railtrim["faults"]
    assert fault[0] == "logic_no_s_in_fb" and fault[1] == pytest.approx(3, abs=1.5)
    assert fault[2]["total"] == pytest.approx(2, abs=1.5)
    assert railtrim["total"] == pytest.approx(260, abs=4)
    core = schedule.schedule(tree / "core")
    assert core["extraction_in_checks"]
    assert core["total"] == pytest.approx(24, abs=2)


def test_prints_table_and_sum(tree):
    done = run(tree / "railtrim", tree / "core")
    assert done.returncode == 0, done.stderr
    assert "gain" in done.stdout and "fault logic_no_s_in_fb" in done.stdout and "DRC (check)" in done.stdout
    lines = [line for line in done.stdout.splitlines() if line.startswith("== all:")]
    assert len(lines) == 1 and 280 <= float(lines[0].split()[2]) <= 290


def test_sum_only(tree):
    done = run("--sum", tree / "railtrim", tree / "core")
    assert done.returncode == 0, done.stderr
    assert "bench" not in done.stdout and "fault" not in done.stdout
    lines = done.stdout.splitlines()
    assert len(lines) == 3 and lines[-1].startswith("== all:") and 280 <= float(lines[-1].split()[2]) <= 290


@pytest.mark.parametrize("damage, message", [
    (lambda t: (t / "railtrim" / "report.json").unlink(), "report.json"),
    (lambda t: (t / "railtrim" / "report.json").write_text("{not json"), "report.json"),
    (lambda t: (t / "core" / "report.json").write_text(json.dumps({"checks": {"drc": {"status": "pass"}}})),
     "no seconds"),
    (lambda t: (t / "railtrim" / "spec" / "gain" / "tt" / "run.log").unlink(), "neither run.log nor command.log"),
    (lambda t: shutil.rmtree(t / "railtrim" / "faults" / "logic_no_s_in_fb" / "run"), "report.json"),
    (lambda t: shutil.rmtree(t / "railtrim" / "spec" / "settle" / "tt"), "no run"),
])
def test_unreadable_is_an_error(tree, damage, message):
    damage(tree)
    done = run(tree / "railtrim", tree / "core")
    assert done.returncode == 1 and message in done.stderr, (done.returncode, done.stderr)
    assert "== all" not in done.stdout
