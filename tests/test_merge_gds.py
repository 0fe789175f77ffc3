# ------------------------------------------------------------------------------
# test_merge_gds.py  Cell list and completeness of the routed block
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

from zolp.cells import CELLS
from zolp.fifo import BLOCK

FLOW  = pathlib.Path(__file__).resolve().parents[1] / "flow"
MERGE = FLOW / "merge_gds.py"
PLACE = FLOW / "zolp_fifos.tcl"
SPEC = importlib.util.spec_from_file_location("merge_gds", MERGE)
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)


def tcl_value(name):
    """A value of a `set` in the place and route script, braces removed."""
    found = re.search(rf"^set {name}\s+(\{{[^}}]*\}}|\S+)", PLACE.read_text(), re.M)
    return found[1].strip("{}").split()


def test_merge_knows_every_library_cell():
    assert sorted(merge.CELLS) == sorted(CELLS)


def test_flow_reads_every_library_cell():
    assert sorted(tcl_value("cells")) == sorted(CELLS)


def test_flow_and_merge_take_the_generated_block():
    assert merge.DESIGN == BLOCK
    assert tcl_value("design") == [BLOCK]


def test_block_with_every_cell_passes():
    merge.complete("block.def", set(merge.CELLS) | {"zolp_unlisted"})


@pytest.mark.parametrize("left_out", [["zolp_ac2_1"], ["zolp_tap", "zolp_fill_8"]], ids=["one", "two"])
def test_block_without_a_cell_fails(left_out):
    placed = set(merge.CELLS) - set(left_out)
    with pytest.raises(SystemExit, match="places no " + ", ".join(name for name in merge.CELLS if name in left_out)):
        merge.complete("block.def", placed)


def test_empty_block_fails():
    with pytest.raises(SystemExit, match="zolp_tap"):
        merge.complete("block.def", set())
