"""The nominal trim code that the benches use (benches/include/code_nom.spice) is the one xschem/bias.sch states."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_benches_use_the_schematics_nominal_code():
    stated = re.findall(r"NOMINAL CODE = (\d+)", (ROOT / "xschem" / "bias.sch").read_text())
    used = re.findall(r"(?m)^\.param code_nom = (\d+)\s*$", (ROOT / "benches" / "include" / "code_nom.spice").read_text())
    assert len(stated) == 1, "xschem/bias.sch must state its nominal code once ('NOMINAL CODE = N')"
    assert len(used) == 1, "benches/include/code_nom.spice must set code_nom once"
    assert stated == used
