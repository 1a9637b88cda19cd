"""benches/logic_sdf.py (one SDF per cell for Icarus) on a small SDF written here (tests/cases/logic_sdf/), and
tools/cell_models.py on the kit's cell models."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_sdf"
SPLIT = ROOT / "benches" / "logic_sdf.py"
MODELS = ROOT / "tools" / "cell_models.py"
KIT_V = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"


def test_split(tmp_path):
    r = subprocess.run([sys.executable, str(SPLIT), str(CASES / "two_cells.sdf"), str(tmp_path / "out"),
                        str(tmp_path / "calls.svh")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "2"
    calls = (tmp_path / "calls.svh").read_text().splitlines()[1:]
    assert calls == ['$sdf_annotate({sdf_dir, "/0.sdf"}, dut.g_dly[0].u_in);',
                     '$sdf_annotate({sdf_dir, "/1.sdf"}, dut.u_trk_n);']
    first = (tmp_path / "out" / "0.sdf").read_text()
    assert "(INSTANCE)" in first and "(IOPATH A X (0.353) (0.369))" in first
    assert "::" not in first and "INTERCONNECT" not in first
    assert first.count("(") == first.count(")")
    last = (tmp_path / "out" / "1.sdf").read_text()
    assert last.count("(") == last.count(")") and "(IOPATH A Y (0.062) (0.045))" in last


def test_split_refuses_a_design_cell_with_paths(tmp_path):
    bad = (CASES / "two_cells.sdf").read_text().replace("(INTERCONNECT trk u_trk_n.A (0.000::0.000))",
                                                         "(IOPATH A Y (0.1::0.1) (0.1::0.1))")
    (tmp_path / "bad.sdf").write_text(bad)
    r = subprocess.run([sys.executable, str(SPLIT), str(tmp_path / "bad.sdf"), str(tmp_path / "out")],
                       capture_output=True, text=True)
    assert r.returncode != 0


def test_cell_models(tmp_path):
    out = tmp_path / "cells.v"
    r = subprocess.run([sys.executable, str(MODELS), str(KIT_V), str(out), "sg13g2_inv_1", "sg13g2_nor4_1"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert text.count("endmodule") == 2 and "module sg13g2_inv_1 " in text and "module sg13g2_nor4_1 " in text
    r = subprocess.run([sys.executable, str(MODELS), str(KIT_V), str(out), "sg13g2_no_such_cell"],
                       capture_output=True, text=True)
    assert r.returncode != 0
