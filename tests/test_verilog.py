# ------------------------------------------------------------------------------
# test_verilog.py  Icarus run of the Verilog function models
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]

# Testbench and model of each cell that holds state
BENCHES = {"dand2_hold":   ("dand2_hold_tb.v", "zolp_dand2_1.v"),
           "dand2la_hold": ("dand2la_hold_tb.v", "zolp_dand2la_1.v"),
           "ac2_set":      ("ac2_set_tb.v", "zolp_ac2_1.v"),
           "c2s_set":      ("c2s_set_tb.v", "zolp_c2s_1.v")}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_model_holds_as_keeper(tmp_path, name):
    bench, model = BENCHES[name]

    # Compile
    binary = tmp_path / f"{name}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2005", "-o", str(binary), str(ROOT / "tests" / "cases" / bench),
                               str(ROOT / "verilog" / model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    # Simulate
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    lines = run.stdout.splitlines()
    assert run.returncode == 0, run.stdout + run.stderr

    # Verdict
    failed = [line for line in lines if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert any(line.startswith(f"PASS {name}:") for line in lines), "no summary PASS line:\n" + run.stdout
