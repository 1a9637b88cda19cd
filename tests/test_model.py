"""The behavioural model (model/railtrim_th.sv) against its own equations, in Icarus Verilog.

tests/cases/model/model_tb.sv runs the standard clock's order for a +0.3 V and a -0.214286 V sample and an illegal
phase state; the expected values are the header's equations: target = GAIN * v_held + OFFSET + CM_DM_GAIN * CM_ERR.
"""
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "model" / "model_tb.sv"
MODEL = ROOT / "model" / "railtrim_th.sv"
GAIN, OFFSET, TAU, CM_TERM = 0.999, 0.1e-3, 20.0, 0.01 * 2e-3


def run(tmp_path, slew):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    exe = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmodel_tb.SLEW={slew}", "-o", str(exe), str(TB), str(MODEL)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    values = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[1].lstrip("-").isdigit():
            values[parts[0]] = int(parts[1])
    return values


def target_uv(v):
    return (GAIN * v + OFFSET + CM_TERM) * 1e6


def test_track_and_hold(tmp_path):
    values = run(tmp_path, 7.0)
    for name, v in (("pos", 0.3), ("neg", -0.214286)):
        assert values[f"{name}_track"] == 0
        # 450 ns is 22 time constants: the held value is the target to the nearest uV
        assert abs(values[f"{name}_450ns"] - target_uv(v)) <= 1
        # 100 ns into hold the output has not passed its target (no overshoot)
        assert abs(values[f"{name}_100ns"]) <= abs(target_uv(v)) + 1


def test_slew_limit(tmp_path):
    # at 1 V/us a 0.3 V sample is slew-limited for the first 100 ns: 0.1 V exactly (100 ticks of 1 mV)
    values = run(tmp_path, 1.0)
    assert abs(values["pos_100ns"] - 100000) <= 1
    # -0.214286 V slews too (its first linear step, 10.5 mV a tick, is over the 1 mV a tick limit)
    assert abs(values["neg_100ns"] + 100000) <= 1


def test_linear_pole(tmp_path):
    # at 100 V/us no step is clamped: 100 ns into hold the output is the single pole's, to the uV
    values = run(tmp_path, 100.0)
    expected = target_uv(0.3) * (1 - math.exp(-100 / TAU))
    assert abs(values["pos_100ns"] - expected) <= 2


def test_conflict_is_flagged(tmp_path):
    values = run(tmp_path, 7.0)
    assert values["conflict_dout"] == -8388608
    assert values["conflict_count"] == 1
    # the held value stays flagged until the next clean track
    assert values["conflict_held"] == -8388608
    assert values["after_track"] == 0
