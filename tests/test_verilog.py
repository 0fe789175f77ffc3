# ------------------------------------------------------------------------------
# test_verilog.py  Icarus run of the Verilog function models
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "dand2_hold_tb.v"
MODEL = ROOT / "verilog" / "zolp_dand2_1.v"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_dand2_holds_as_keeper(tmp_path):
    # Compile
    binary = tmp_path / "dand2_hold.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-o", str(binary), str(BENCH), str(MODEL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    # Simulate
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr

    # Verdict
    failed = [line for line in lines if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert any(line.startswith("PASS dand2_hold:") for line in lines), "no summary PASS line:\n" + run.stdout
