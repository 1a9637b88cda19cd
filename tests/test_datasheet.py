"""tools/plots.py and tools/datasheet.py: a missing input is an error that names it, never a blank plot or row.

The cases build a small synthetic run tree in a temporary folder (no simulation): a gain run whose log lacks a held
output, a settle run without settle_wave.txt, and a railtrim folder without report.json.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "tools" / "plots.py"
SHEET = ROOT / "tools" / "datasheet.py"


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def gain_log(folder, levels):
    folder.mkdir(parents=True)
    text = "".join(f"ho{k}                 =  {v:e}\n" for k, v in enumerate(levels))
    (folder / "run.log").write_text(text + "slope = 1.0\noffset_mv = 0.1\nerr_pct = 0.01\n")


def test_held_error_drawn_from_a_complete_run(tmp_path):
    gain_log(tmp_path / "spec" / "gain" / "tt", [-0.2999, -0.1499, 0.0, 0.1499, 0.2999])
    done = run(PLOTS, tmp_path, "--run", "synthetic", "--out", tmp_path, "--only", "held-error")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "held-error.png").stat().st_size > 1000


def test_missing_held_output_names_the_log(tmp_path):
    gain_log(tmp_path / "spec" / "gain" / "tt", [-0.3, -0.15, 0.0, 0.15])  # no ho4
    done = run(PLOTS, tmp_path, "--run", "synthetic", "--out", tmp_path, "--only", "held-error")
    assert done.returncode == 1
    assert "run.log: prints no ho4" in done.stderr
    assert not (tmp_path / "held-error.png").exists()


def test_missing_wave_file_names_it(tmp_path):
    (tmp_path / "spec" / "settle" / "tt").mkdir(parents=True)
    done = run(PLOTS, tmp_path, "--run", "synthetic", "--out", tmp_path, "--only", "settle")
    assert done.returncode == 1
    assert "settle_wave.txt: no such file" in done.stderr


def test_missing_bench_folder_names_it(tmp_path):
    done = run(PLOTS, tmp_path, "--run", "synthetic", "--out", tmp_path, "--only", "dm-loop")
    assert done.returncode == 1
    assert "no run folder of bench dm_loop" in done.stderr


def test_plots_need_a_run_name(tmp_path):
    done = run(PLOTS, tmp_path, "--out", tmp_path)
    assert done.returncode == 2


def test_datasheet_without_report_fails_and_names_it(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("x\n")
    done = run(SHEET, "--run", "synthetic", "--railtrim", tmp_path / "railtrim", "--core", tmp_path / "core",
               "--datasheet", sheet, "--readme", sheet)
    assert done.returncode == 1
    assert "report.json: no report" in done.stderr
    assert sheet.read_text() == "x\n"


def test_what_was_simulated_is_derived_from_the_configuration(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import datasheet

    script = tmp_path / "model_bench.py"
    script.write_text("# runs the model through d_cosim beside the transistors\n")
    rtl_only = tmp_path / "logic_bench.py"
    rtl_only.write_text("# iverilog of rtl/phase_logic.sv\n")
    config = {"library": {"cells": ["core", "bias", "sampler"]}, "cell": [{"name": "core", "layout": "x.gds"}],
              "bench": [{"name": "gain", "deck": "benches/gain.sp"},
                        {"name": "bias_code", "deck": "benches/bias_code.sp"},
                        {"name": "cm_loop", "command": "python3 benches/from_track.py", "cell": ["core", "bias"]},
                        {"name": "model", "command": f"python3 {script}", "cell": ["core", "bias", "sampler"]},
                        {"name": "logic_tb", "command": f"python3 {rtl_only}"}]}
    words, views, kind = datasheet.simulated(config, "gain")  # a deck: its cells through spice/railtrim.spice
    assert (views["core"], views["bias"], views["sampler"], kind) == ("extracted", "schematic", "schematic", "extracted")
    assert "logic as kit cells" in words
    assert datasheet.simulated(config, "bias_code")[1] == {"bias": "schematic"}
    assert datasheet.simulated(config, "cm_loop")[0] == "core extracted; bias schematic"
    assert datasheet.simulated(config, "model")[2] == "model"
    assert datasheet.simulated(config, "logic_tb")[2] == "logic"
    assert datasheet.simulated(config, "absent")[0].startswith("not built yet")
