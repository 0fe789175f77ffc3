# ------------------------------------------------------------------------------
# conftest.py  Shared fixtures of the zolp unit tests
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from zolp import layers, liberty
from zolp.canvas import Canvas

DBU     = 0.001
ROOT    = pathlib.Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "zolp_tt_3p30V_27C.lib"


def printed_figures(result):
    """{name: number} of a post script's "name = number" lines, which must have run cleanly."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value) if "." in value else int(value)
    return found


def fresh_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def boxes(canvas, pair):
    """Boxes of one layer of a canvas, in microns."""
    shapes = canvas.cell.shapes(canvas.layer(pair))
    return [shape.box.to_dtype(DBU) for shape in shapes.each() if shape.is_box()]


@pytest.fixture
def layout():
    return fresh_layout()


@pytest.fixture
def canvas(layout):
    return Canvas(layout, "trial")


@pytest.fixture
def contacts(canvas):
    """Contact boxes drawn so far on the trial canvas."""
    return lambda: boxes(canvas, layers.CONT)


# ------------------------------------------------------------------------------
# Benches and the typical Liberty
# ------------------------------------------------------------------------------

def bench_at_tt(name):
    """What signoff sim prints for one bench at tt."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    run = subprocess.run(["signoff", "sim", "signoff/zolp.toml", name, "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def typical_library():
    if not TYPICAL.exists():
        pytest.fail(f"{TYPICAL.relative_to(ROOT)} is missing; run make lib")
    return liberty.read(TYPICAL)


def capacitance(lib, cell, pin):
    return float(lib.one("cell", cell).one("pin", pin).simple["capacitance"])
