# ------------------------------------------------------------------------------
# conftest.py  Shared fixtures of the zolp unit tests
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from zolp import layers
from zolp.canvas import Canvas

DBU = 0.001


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
