"""benches/from_track.py --code N (the trim pins at another code than the nominal one, for cm_loop_trim): the one
'.param trim_code = {code_nom}' line of benches/include/trim_nominal.spice is replaced, a deck without it or a bad code
is refused with a clear message, and benches/cm_p2.py refuses bad arguments before it simulates anything."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import from_track  # noqa: E402
import macro  # noqa: E402


def test_cm_loop_deck_gets_the_code():
    _, circuit, _ = macro.split_deck(ROOT / "benches" / "cm_loop.sp")
    assert ".param trim_code = {code_nom}" in circuit
    out = from_track.set_code(circuit, 3)
    assert ".param trim_code = 3" in out
    assert ".param trim_code = {code_nom}" not in out
    assert from_track.set_code(circuit, None) == circuit


def test_deck_without_the_line_is_refused():
    with pytest.raises(macro.SimulationFailed, match="trim_code"):
        from_track.set_code("* a deck with its own trim pins\nVt0 t0 0 0\n", 8)


@pytest.mark.parametrize("argv, code", [(["x.sp", "--code", "8", "trk=1"], 8), (["x.sp", "trk=1"], None),
                                        (["--code", "0", "x.sp"], 0), (["--code", "15", "x.sp"], 15)])
def test_take_code(argv, code):
    rest = list(argv)
    assert from_track.take_code(rest) == code
    assert "--code" not in rest


@pytest.mark.parametrize("value", ["16", "-1", "3.0", "five", None])
def test_bad_code_is_refused(value):
    argv = ["x.sp", "--code"] + ([value] if value is not None else [])
    with pytest.raises(ValueError):
        from_track.take_code(argv)


def test_bad_code_on_the_command_line_exits_2(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "from_track.py"), "--code", "19",
                           "benches/cm_loop.sp", "trk=1"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode == 2 and "0..15" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_cm_p2_trimmed_without_a_deck_is_refused(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cm_p2.py"), "--trimmed"], cwd=ROOT,
                          capture_output=True, text=True, env=env)
    assert done.returncode == 2 and "--trimmed" in done.stderr
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cm_p2.py"), "--trimmed", "--fit", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode == 2
    assert list(tmp_path.iterdir()) == []
