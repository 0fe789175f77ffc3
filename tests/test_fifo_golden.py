# ------------------------------------------------------------------------------
# test_fifo_golden.py  Token decks byte for byte against golden files
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import block_extraction
from zolp import fifo, spef

CASES = fifo.ROOT / "tests" / "cases"

# Golden decks, written by the single-module generator zolp/fifo.py of
# commit 9524747 from the committed end delays, cycles and Liberty, and the
# LP3/1 ones again by zolp/fifo/decks.py when its waveforms gained the
# detectors' rails, and again when the lookahead stages gained the
# spacer-capture fix. The ones without wires are the output of python3 -m
# zolp.fifo --no-wires, the wired ones that of fifo.deck(style,
# parasitics=parasitics(style)). Rewrite them the same way whenever a deck
# is meant to change.
GOLDEN = {
    ("ps0",  False): "fifo_golden_ps0.sp",
    ("ps0",  True):  "fifo_golden_ps0_wires.sp",
    ("lp31", False): "fifo_golden_lp31.sp",
    ("lp31", True):  "fifo_golden_lp31_wires.sp",
}


def parasitics(style):
    """Small extractions of a style's block nets, 10 ohms a load at tt and 20 at ss."""
    return {"tt": spef.read(block_extraction(style, 10)), "ss": spef.read(block_extraction(style, 20))}


def written(style, wires):
    if wires:
        return fifo.deck(style, parasitics=parasitics(style))
    return fifo.deck(style, wires=False)


def first_difference(found, golden):
    """Offset of the first byte where two texts differ, None where they are equal."""
    for offset, (one, other) in enumerate(zip(found, golden)):
        if one != other:
            return offset
    if len(found) != len(golden):
        return min(len(found), len(golden))
    return None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("style, wires", list(GOLDEN))
def test_deck_equals_its_golden_file(style, wires):
    golden = (CASES / GOLDEN[style, wires]).read_bytes()
    assert first_difference(written(style, wires).encode(), golden) is None


def test_command_writes_the_golden_decks(tmp_path):
    run = subprocess.run([sys.executable, "-m", "zolp.fifo", "--no-wires", "--out", str(tmp_path)], cwd=fifo.ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for style in fifo.DECKS:
        golden = (CASES / GOLDEN[style, False]).read_bytes()
        assert first_difference((tmp_path / f"fifo_{style}.sp").read_bytes(), golden) is None, style


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def golden():
    return (CASES / GOLDEN["lp31", True]).read_bytes()


@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_one_changed_byte_fails(golden, where):
    offset = {"first": 0, "middle": len(golden) // 2, "last": len(golden) - 1}[where]
    changed = golden[:offset] + bytes([golden[offset] ^ 0x01]) + golden[offset + 1:]
    assert first_difference(changed, golden) == offset


def test_one_byte_more_or_less_fails(golden):
    assert first_difference(golden[:-1], golden) == len(golden) - 1
    assert first_difference(golden + b"\n", golden) == len(golden)
