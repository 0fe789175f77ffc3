# ------------------------------------------------------------------------------
# test_fifo_gate.py  FIFO tokens through the Verilog models
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

from zolp import fifo

ROOT     = pathlib.Path(__file__).resolve().parents[1]
BENCH    = ROOT / "tests" / "cases" / "fifo_gate_tb.v"
POST     = ROOT / "benches" / "fifo_post.py"
FIGURES  = ("tokens_delivered", "tokens_in_order", "token_errors", "phantom_tokens", "cycle_ns")


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


def run_tokens(style, folder, delays, netlist_text=None):
    """Figures of a gate-level token run, by the bench's own post-processing."""
    netlist = folder / f"zolp_fifo_{style}.v"
    netlist.write_text(netlist_text or fifo.verilog(style))
    models = sorted(str(ROOT / "verilog" / f"{cell}.v") for cell in fifo.PINS)
    compiled = folder / "fifo.vvp"

    # Compile with the models' specify delays
    build = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(compiled), "-s", "fifo_gate_tb",
                            str(BENCH), str(ROOT / fifo.ENVIRONMENT), str(netlist), *models],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    # Run to the deck's stop time at tt
    own, _, _ = fifo.environment_arguments(style, "tt", delays)
    release, stop = fifo.run_times(style, "tt", delays, fifo.expected_cycles())
    plusargs = [f"+{name}:{value}" for name, value in own.items()]
    plusargs += [f"+style:{style}", "+corner:tt", f"+tokens:{ROOT / fifo.TOKEN_FILE}",
                 f"+log:{folder / fifo.LOG_NAME}", f"+reset_ps:{round(release)}", f"+stop_ps:{round(stop)}"]
    run = subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # Figures
    post = subprocess.run(["python3", str(POST), str(ROOT / fifo.TOKEN_FILE), "--log", str(folder / fifo.LOG_NAME)],
                          cwd=ROOT, capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    found = {}
    for line in post.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


# ------------------------------------------------------------------------------
# PS0, design review finding R6
# ------------------------------------------------------------------------------

def test_ps0_carries_every_token(tmp_path):
    delays = fifo.end_delays()["tt"]
    found = run_tokens("ps0", tmp_path, delays)
    assert set(FIGURES) <= set(found)
    assert found["tokens_delivered"] == fifo.TOKENS
    assert found["tokens_in_order"] == fifo.TOKENS
    assert found["token_errors"] == 0
    assert found["phantom_tokens"] == 0


def test_environment_stops_after_a_wrong_word(tmp_path):
    # Swap the rails of bit 0 out of stage 5, so every word arrives wrong
    text = fifo.verilog("ps0")
    swapped = text.replace(".Z0(z5_0_0), .Z1(z5_0_1)", ".Z0(z5_0_1), .Z1(z5_0_0)")
    assert swapped != text
    found = run_tokens("ps0", tmp_path, fifo.end_delays()["tt"], swapped)
    drives = sum(1 for line in (tmp_path / fifo.LOG_NAME).read_text().splitlines() if line.startswith("drive "))
    assert found["tokens_in_order"] == 0
    assert drives < 10
