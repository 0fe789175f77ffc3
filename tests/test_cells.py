# ------------------------------------------------------------------------------
# test_cells.py  Drawing and LEF of every registered cell
# ------------------------------------------------------------------------------

import re

import pytest

from conftest import DBU, boxes
from zolp import drawing, layers, lef, template
from zolp.cells import CELLS, completion, control, delay
from zolp.cells.control import LANDING
from zolp.cells.frame import Cell, frame
from zolp.rules import RuleError

NAMES = sorted(CELLS)


@pytest.fixture(scope="module", params=NAMES)
def drawn(request):
    return request.param, drawing.draw(CELLS[request.param])[1]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def test_cell_draws(drawn):
    name, cell = drawn
    assert isinstance(cell, Cell)
    assert cell.canvas.name == name
    assert {"VDD", "VSS"} <= set(cell.ports)


def test_width_in_whole_sites(drawn):
    name, cell = drawn
    sites = cell.width / template.SITE_WIDTH
    assert cell.width > 0
    assert sites == pytest.approx(round(sites), abs=1e-9), f"{name} is {cell.width} um wide, {sites:.4f} sites"


def test_boundary_matches_width(drawn):
    name, cell = drawn
    region = cell.canvas.region(layers.PRBOUNDARY)
    assert region.count() == 1 and region.is_box(), f"{name} boundary is not one rectangle"
    boundary = region.bbox().to_dtype(DBU)
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.right == pytest.approx(cell.width, abs=1e-9)
    assert boundary.top == pytest.approx(template.ROW_HEIGHT, abs=1e-9)


def test_devices_in_template(drawn):
    name, cell = drawn
    for kind, net, width, length in cell.devices:
        assert isinstance(net, str) and net
        if kind == "n":
            template.check_nmos(width, length)
        else:
            assert kind == "p", f"{name} lists a device of kind {kind!r}"
            template.check_pmos(width, length)


# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

def test_lef_names_every_port(drawn):
    name, cell = drawn
    text = lef.cell_lef(cell)
    pins = re.findall(r"^  PIN (\S+)$", text, re.MULTILINE)
    assert sorted(pins) == sorted(cell.ports)
    for port, direction in cell.ports.items():
        block = text.split(f"  PIN {port}\n", 1)[1].split(f"  END {port}\n", 1)[0]
        assert f"DIRECTION {direction} ;" in block
        assert re.search(r"RECT [-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+ ;", block), f"{name} pin {port} has no shape"


def test_lef_macro(drawn):
    name, cell = drawn
    text = lef.cell_lef(cell)
    assert text.startswith(lef.HEADER)
    assert f"MACRO {name}\n" in text
    assert re.findall(r"^END (\S+)$", text, re.MULTILINE) == [name, "LIBRARY"], f"{name} macro closed under another name"
    assert f"  CLASS {cell.kind} ;" in text
    assert f"  SIZE {cell.width:.2f} BY 5.04 ;" in text
    assert "  SITE zolp_site ;" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_site_lef():
    text = lef.site_lef()
    assert "SITE zolp_site" in text and "SIZE 0.48 BY 5.04 ;" in text and "SYMMETRY Y ;" in text


# Ports without a label on Metal1
PORTS = {"A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_label_off_metal_raises(layout):
    canvas, width = frame(layout, "zolp_trial", 3)
    canvas.text(layers.METAL1_TEXT, "A", 0.72, 2.31)          # between the rails, on no Metal1
    cell = Cell(canvas, width, "CORE", PORTS, [])
    with pytest.raises(ValueError, match="zolp_trial: label A is not on Metal1"):
        lef.cell_lef(cell)


def test_label_on_metal2_only_raises(layout):
    canvas, width = frame(layout, "zolp_trial", 3)
    canvas.rect(layers.METAL2, 0.62, 2.00, 0.82, 2.60)
    canvas.text(layers.METAL1_TEXT, "A", 0.72, 2.31)
    cell = Cell(canvas, width, "CORE", PORTS, [])
    with pytest.raises(ValueError, match="label A is not on Metal1"):
        lef.cell_lef(cell)


def test_port_without_label_raises(layout):
    canvas, width = frame(layout, "zolp_trial", 3)
    canvas.rect(layers.METAL1, 0.64, 2.00, 0.80, 2.60)
    cell = Cell(canvas, width, "CORE", PORTS, [])
    with pytest.raises(ValueError, match=r"ports \['A'\] have no label on Metal1"):
        lef.cell_lef(cell)


def test_label_on_metal_passes(layout):
    canvas, width = frame(layout, "zolp_trial", 3)
    canvas.pin("A", 0.64, 2.00, 0.80, 2.60)
    cell = Cell(canvas, width, "CORE", PORTS, [])
    assert "  PIN A\n" in lef.cell_lef(cell)


# LEF size reader
def test_lef_size_reads_the_macro(tmp_path):
    from zolp import lef
    path = tmp_path / "one.lef"
    path.write_text("MACRO one\n  SIZE 1.44 BY 5.04 ;\nEND one\n")
    assert lef.size(path) == (1.44, 5.04)


@pytest.mark.parametrize("text", ["MACRO one\nEND one\n", "SIZE 1.44 BY 5.04 ;\nSIZE 0.48 BY 5.04 ;\n",
                                  "SIZE 1.44 BY ;\n"])
def test_lef_size_of_a_garbled_file_fails(tmp_path, text):
    from zolp import lef
    path = tmp_path / "bad.lef"
    path.write_text(text)
    with pytest.raises(ValueError, match="SIZE lines"):
        lef.size(path)


# ------------------------------------------------------------------------------
# Delay chain
# ------------------------------------------------------------------------------

# Pairs of inverters Act.b apart, in whole sites
@pytest.mark.parametrize("stages, sites", [(4, 10), (6, 14)])
def test_delay_chain_width(layout, stages, sites):
    cell = delay.chain(layout, stages)
    assert cell.width == pytest.approx(sites * template.SITE_WIDTH)
    assert len(cell.devices) == 2 * stages


# Minimum inverters, the last with zolp_inv_1's sizes
@pytest.mark.parametrize("stages", [4, 6])
def test_delay_chain_sizes(layout, stages):
    devices, last = delay.chain(layout, stages).devices, f"N{stages - 1}"
    assert sorted(device for device in devices if device[1] == last) == [
        ("n", last, 1.00, template.NMOS_LENGTH), ("p", last, 1.50, template.PMOS_LENGTH)]
    assert {device[2] for device in devices if device[1] != last} == {0.30}


# Each Metal1 pin inside the row, with the Metal2 tracks whose Via1 landing
# it covers
def pin_landings(cell):
    pins = [box for box in boxes(cell.canvas, layers.METAL1_PIN) if box.bottom > 0 and box.top < template.ROW_HEIGHT]
    tracks = [round(template.SITE_WIDTH * (n + 0.5), 3) for n in range(round(cell.width / template.SITE_WIDTH))]
    return [(box, [x for x in tracks if box.left <= x - LANDING + 1e-9 and x + LANDING <= box.right + 1e-9])
            for box in pins]


# A and Y each cover a Via1 landing on a Metal2 track
@pytest.mark.parametrize("stages", [4, 6])
def test_delay_chain_pins_on_tracks(layout, stages):
    landings = pin_landings(delay.chain(layout, stages))
    assert len(landings) == 2
    assert [box for box, tracks in landings if not tracks] == []


@pytest.mark.parametrize("stages", [2, 3, 5, 0, True, 4.0])
def test_delay_chain_refuses_odd_or_short(layout, stages):
    with pytest.raises(RuleError, match="even number of inverters from four"):
        delay.chain(layout, stages)


# ------------------------------------------------------------------------------
# C-elements
# ------------------------------------------------------------------------------

# The two-finger C-element is zolp_c2_1 with a second A and B PMOS, in 12 sites
def test_two_finger_celement_devices(layout):
    single, double = completion.c2_1(layout), completion.c2_2(layout)
    assert (round(single.width / template.SITE_WIDTH), round(double.width / template.SITE_WIDTH)) == (9, 12)
    assert sorted(double.devices) == sorted(single.devices + [("p", "A", 1.50, 0.40), ("p", "B", 1.50, 0.40)])
    assert double.ports == single.ports


# A, B and Q each cover a Via1 landing on the same Metal2 track as in zolp_c2_1
def pin_tracks(cell):
    landings = pin_landings(cell)
    return len(landings), sorted(x for _, tracks in landings for x in tracks)


def test_two_finger_celement_pins_on_tracks(layout):
    assert pin_tracks(completion.c2_2(layout)) == pin_tracks(completion.c2_1(layout)) == (3, [0.24, 2.64, 3.60])


# ------------------------------------------------------------------------------
# C-elements with set
# ------------------------------------------------------------------------------

# Each series PMOS stack adds a pair of 1.50/0.40 um devices on A and B
@pytest.mark.parametrize("stacks, sites", [(1, 16), (2, 19)])
def test_c2s_width_and_stacks(layout, stacks, sites):
    cell = control.c2s(layout, stacks)
    assert cell.canvas.name == f"zolp_c2s_{stacks}"
    assert cell.width == pytest.approx(sites * template.SITE_WIDTH)
    assert len(cell.devices) == 16 + 2 * (stacks - 1)
    for net in ("A", "B"):
        assert cell.devices.count(("p", net, 1.50, template.PMOS_LENGTH)) == stacks


# A, B, S and Q each cover a Via1 landing on a Metal2 track
@pytest.mark.parametrize("stacks", [1, 2])
def test_c2s_pins_on_tracks(layout, stacks):
    landings = pin_landings(control.c2s(layout, stacks))
    assert len(landings) == 4
    assert [box for box, tracks in landings if not tracks] == []


@pytest.mark.parametrize("stacks", [0, 3, True, 2.0])
def test_c2s_refuses_other_stack_counts(layout, stacks):
    with pytest.raises(RuleError, match="one or two series PMOS stacks"):
        control.c2s(layout, stacks)


# ------------------------------------------------------------------------------
# Drawing command
# ------------------------------------------------------------------------------

def test_named_cell_writes_its_views(tmp_path):
    args = drawing.arguments("zolp", str(tmp_path / "gds"), str(tmp_path / "lef"), ["zolp_inv_1"])
    drawn = drawing.write(CELLS, args)
    assert [name for name, _ in drawn] == ["zolp_inv_1"]
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == ["zolp_inv_1.gds"]
    assert sorted(path.name for path in (tmp_path / "lef").iterdir()) == ["zolp_inv_1.lef", "zolp_site.lef"]


@pytest.mark.parametrize("names", [["zolp_unknown_1"], ["zolp_inv_1", "zolp_inv"]], ids=["alone", "beside-a-known"])
def test_unknown_cell_writes_nothing(tmp_path, names):
    args = drawing.arguments("zolp", str(tmp_path / "gds"), str(tmp_path / "lef"), names)
    with pytest.raises(SystemExit, match="no such cell"):
        drawing.write(CELLS, args)
    assert not (tmp_path / "gds").exists()
