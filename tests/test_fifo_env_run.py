# ------------------------------------------------------------------------------
# test_fifo_env_run.py  FIFO environment under ngspice from paths with capitals
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from zolp import fifo

# Supplies of the locked corners, as the deck tells them apart
SUPPLIES = dict(fifo.CORNER_SUPPLIES)

# Deck lines left out of the short runs: the FIFO's cells, its spoiled start,
# its measures and the margins' probes of its nodes
LEFT_OUT = ("x", ".ic ", ".meas ", "let ", "wrdata ")


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


# ------------------------------------------------------------------------------
# Root and run folder with capitals
# ------------------------------------------------------------------------------

@pytest.fixture
def root(tmp_path):
    """A project root named as the review's clone, with the compiled environment and its tokens."""
    root = tmp_path / "hbB"
    (root / fifo.COMPILED).parent.mkdir(parents=True)
    (root / fifo.TOKEN_FILE).parent.mkdir(parents=True)
    build = subprocess.run([tool("iverilog"), "-o", str(root / fifo.COMPILED), str(fifo.ROOT / fifo.ENVIRONMENT)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    shutil.copy(fifo.ROOT / fifo.TOKEN_FILE, root / fifo.TOKEN_FILE)
    return root


def short_deck(root, style, corner):
    """The style's token deck for 2 ns at one corner, its environment alone, $ROOT set as signoff sets it."""
    kept = []
    for line in fifo.deck(style, wires=False).replace("$ROOT", str(root)).splitlines():
        if line.startswith(LEFT_OUT):
            continue
        if line.startswith(".tran "):
            line = f".tran {fifo.STEP_LIMIT_PS}p 2n\n.meas tran reset_at_end find v(RESET) at=2n"
        kept.append(line)
    return "\n".join(kept[:2] + [f".param vdd = {SUPPLIES[corner]}"] + kept[2:]) + "\n"


def run(root, style="ps0", corner="tt"):
    """ngspice on the short deck in a run folder beside the root."""
    folder = root.parent / "Run_A"
    folder.mkdir()
    deck = folder / f"fifo_{style}.sp"
    deck.write_text(short_deck(root, style, corner))
    result = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    return result, folder / fifo.LOG_NAME


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("style", fifo.DECKS)
@pytest.mark.parametrize("corner", list(SUPPLIES))
def test_environment_reads_its_tokens_under_capitals(root, style, corner):
    result, log = run(root, style, corner)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fifo_env:" not in result.stdout
    assert log.read_text().splitlines()[0] == f"style {style} corner {corner} tokens {fifo.TOKENS}"


def test_model_lines_name_the_links_alone():
    text = fifo.deck("ps0", wires=False)
    arguments = re.findall(r'"([^"]*)"', "\n".join(re.findall(r"(?m)^\+ .*$", text)))
    assert arguments[0] == fifo.COMPILED_LINK
    assert f"+tokens:{fifo.TOKEN_LINK}" in arguments
    assert not [argument for argument in arguments if "/" in argument or argument != argument.lower()]


def test_missing_environment_stops_the_run(root):
    (root / fifo.COMPILED).unlink()
    result, log = run(root)
    assert result.returncode != 0
    assert f"zolp.fifo: no compiled environment at {fifo.COMPILED}" in result.stdout
    assert "reset_at_end" not in result.stdout
    assert not log.exists()


def test_missing_tokens_refused(root):
    (root / fifo.TOKEN_FILE).unlink()
    result, log = run(root)
    assert f"fifo_env: cannot read {fifo.TOKEN_LINK}" in result.stdout
    assert not log.exists()


def test_garbled_tokens_refused(root):
    (root / fifo.TOKEN_FILE).write_text("// garbled\n2\nx\n")
    result, log = run(root)
    assert f"fifo_env: token 1 of {fifo.TOKEN_LINK} does not read" in result.stdout
    assert not log.exists()
