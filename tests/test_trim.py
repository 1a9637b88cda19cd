"""The trim procedure (trim/trim.py) on the project's own tester-log cases (tests/cases/trim/)."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
FLAT = CASES / "ratio_flat.json"
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "trim" / "trim.py"), *map(str, args)],
                          capture_output=True, text=True)


# A good part gives the code nearest 2 uA. The expected codes follow from each case's equation
# (tests/cases/trim/make_cases.py): I(code) = 2 uA / ((1 + spread) (0.769 + 0.044 code)).
GOOD = {"good_nominal.csv": 5, "good_amps.csv": 5, "good_low_r.csv": 8, "good_high_r.csv": 3,
        "good_between_codes.csv": 4, "good_rise_within_resolution.csv": 5}


@pytest.mark.parametrize("name,code", sorted(GOOD.items()))
def test_good_part(name, code):
    done = run(CASES / name, "--ratio", FLAT, "--json")
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout)
    assert result["code"] == code
    assert abs(result["error_pct"]) <= 4.0


def test_between_codes_is_not_refused():
    """Issue 4, case 3: a part 8.4% high sits between two codes, each about 2.4% away; it is in range."""
    result = json.loads(run(CASES / "good_between_codes.csv", "--ratio", FLAT, "--json").stdout)
    assert 2.2 < abs(result["error_pct"]) < 2.5


REFUSED = {"refuse_missing_code.csv": "no reading for code 9",
           "refuse_repeated_code.csv": "code 4 is repeated",
           "refuse_not_a_number.csv": "is not a number",
           "refuse_zero_current.csv": "zero or negative",
           "refuse_negative_current.csv": "zero or negative",
           "refuse_not_monotonic.csv": "not monotonic",
           "refuse_beyond_code0.csv": "out of trim range",
           "refuse_beyond_code15.csv": "out of trim range",
           "refuse_bad_header.csv": "the header must name",
           "refuse_step_too_coarse.csv": "beyond the 4% limit"}


@pytest.mark.parametrize("name,words", sorted(REFUSED.items()))
def test_refused(name, words):
    done = run(CASES / name, "--ratio", FLAT)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "trim: refused:" in done.stderr and words in done.stderr


def test_missing_files_are_refused(tmp_path):
    assert run(tmp_path / "none.csv", "--ratio", FLAT).returncode == 2
    assert run(CASES / "good_nominal.csv", "--ratio", tmp_path / "none.json").returncode == 2
    bad = tmp_path / "ratio.json"
    bad.write_text('{"ratio": {"0": 5.0}}')
    done = run(CASES / "good_nominal.csv", "--ratio", bad)
    assert done.returncode == 2 and "every code" in done.stderr


def test_empty_log_is_refused(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing logged\n")
    done = run(empty, "--ratio", FLAT)
    assert done.returncode == 2 and "empty" in done.stderr


def test_input_files_are_left_as_they_were():
    before = {path.name: path.read_bytes() for path in CASES.iterdir()}
    for name in list(GOOD) + list(REFUSED):
        run(CASES / name, "--ratio", FLAT)
    assert before == {path.name: path.read_bytes() for path in CASES.iterdir()}


def test_the_generated_ratio_file_is_readable():
    """trim/mirror_ratio.json, written by trim/make_ratio.py from a typical schematic run, is what the tester uses."""
    ratio = trim.read_ratio(ROOT / "trim" / "mirror_ratio.json")
    assert sorted(ratio) == list(range(16))


def test_cases_are_as_their_generator_writes_them(tmp_path):
    """The committed cases are the generator's output (tests/cases/trim/make_cases.py)."""
    before = {path.name: path.read_bytes() for path in CASES.iterdir() if path.suffix in (".csv", ".json")}
    subprocess.run([sys.executable, str(CASES / "make_cases.py")], check=True)
    after = {path.name: path.read_bytes() for path in CASES.iterdir() if path.suffix in (".csv", ".json")}
    assert before == after
