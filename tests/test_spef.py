# ------------------------------------------------------------------------------
# test_spef.py  SPEF reader and the routed-net lines of token decks
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from zolp import spef

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GOOD  = CASES / "spef_good.spef"
DECK  = ["a", "y", "z"]            # w stays outside the deck


def good_text():
    return GOOD.read_text()


def capacitance(lines, net):
    """Sum of the written caps on a net's nodes, fF."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0].startswith("C") and any(node == net or node.startswith(f"{net}__") for node in words[1:3]):
            total += float(words[3].removesuffix("f"))
    return total


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_good_file_read():
    nets = spef.read(GOOD)
    assert list(nets) == ["a", "y", "z", "w"]
    a = nets["a"]
    assert a.total == pytest.approx(4.7e-15, rel=1e-9)
    assert a.ports == (("a", "I"),)
    assert a.pins == (("top/u.1", "A", "I"), ("u2", "A", "I"))
    assert (spef.Node("internal", "a", "2"), spef.Node("pin", "top/u.1", "A"), 20.0) in a.resistors
    outside = [coupling for coupling in a.couplings if coupling.net == "w"]
    assert outside == [spef.Coupling(spef.Node("internal", "a", "2"), spef.Node("internal", "w", "2"), "w",
                                     pytest.approx(0.3e-15))]


def test_text_and_path_agree():
    assert spef.read(good_text()) == spef.read(str(GOOD))


def test_picofarads_and_ohms():
    a = spef.read(GOOD)["a"]
    assert dict(a.grounds)[spef.Node("internal", "a", "2")] == pytest.approx(0.002 * 1e-12, rel=1e-12)
    assert a.resistors[2][2] == pytest.approx(40.5, rel=1e-12)


def test_femtofarads_and_kilohms():
    n = spef.read(CASES / "spef_units.spef")["n"]
    assert dict(n.grounds)[spef.Node("pin", "u1", "Y")] == pytest.approx(1.5 * 1e-15, rel=1e-12)
    assert n.resistors[0][2] == pytest.approx(0.0305 * 1e3, rel=1e-12)
    assert n.total == pytest.approx(4.25e-15, rel=1e-12)


def test_picofarads_and_kilohms():
    text = good_text().replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    a = spef.read(text)["a"]
    assert a.resistors[2][2] == pytest.approx(40.5e3, rel=1e-12)
    lines, _ = spef.wire_lines(spef.read(text), DECK, "tt")
    assert "Rtt_a_3 a__2 a__u2_A 40500" in lines


@pytest.mark.parametrize("case, message", [
    ("spef_no_conn",      "no \\*CONN"),
    ("spef_garbled",      "'0.0O01' is not a number"),
    ("spef_unknown_unit", "XF"),
    ("spef_no_unit",      "R_UNIT"),
    ("spef_cut",          "cut before \\*END"),
    ("spef_foreign_node", "not of net n"),
    ("spef_unknown_node", "ghost"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(spef.SpefError, match=message):
        spef.read(CASES / f"{case}.spef")


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"),
    ("*C_UNIT 1 PF", "*C_UNIT one PF"),
    ("*C_UNIT 1 PF", "*C_UNIT 0 PF"),
    ("*C_UNIT 1 PF\n", ""),
    ("3 *1:2 *6:A 40.5", "3 *1:2 *6:A 4O.5"),
    ("3 *1:2 *6:A 40.5", "3 *1:2 *6:A -40.5"),
    ("3 *1:2 *6:A 40.5", "3 *1:2 *6:A nan"),
    ("3 *1:2 *6:A 40.5", "3 *1:2 *6:A 1_0"),
    ("*D_NET *1 0.0047", "*D_NET *1 0.0047:0.0048:0.0049"),
    ("1 *6:Y 0.0003", "1 *6:Y 0.0003 0.0001 *2:3"),
    ("1 *6:Y 0.0003", "1 *9:Y 0.0003"),
    ("3 w 0.0001", "3 ghost 0.0001"),
    ("*DELIMITER :", "*DELIMITER /"),
    ("*SPEF \"ieee 1481-1999\"", ""),
    ("\n*END\n\n*D_NET *2", "\n\n*D_NET *2"),
])
def test_garbled_text_fails(old, new):
    text = good_text()
    assert old in text
    with pytest.raises(spef.SpefError):
        spef.read(text.replace(old, new, 1))


def test_header_alone_fails():
    text = good_text()
    with pytest.raises(spef.SpefError, match="no \\*D_NET"):
        spef.read(text[:text.index("*D_NET")])


def test_empty_text_and_missing_file_fail(tmp_path):
    with pytest.raises(spef.SpefError, match="empty"):
        spef.read("")
    (tmp_path / "empty.spef").write_text("")
    with pytest.raises(spef.SpefError, match="empty"):
        spef.read(tmp_path / "empty.spef")
    with pytest.raises(spef.SpefError):
        spef.read(tmp_path / "zolp_fifos.tt.spef")


# A total that strays from its caps by just over the rounding fails, just
# under it reads
@pytest.mark.parametrize("total, reads", [("0.0047004", True), ("0.0047005", False),
                                          ("0.0046996", True), ("0.0046995", False),
                                          ("0.0094", False), ("0.00235", False)])
def test_total_against_caps(total, reads):
    text = good_text().replace("*D_NET *1 0.0047", f"*D_NET *1 {total}")
    if reads:
        assert spef.read(text)["a"].total == pytest.approx(float(total) * 1e-12)
    else:
        with pytest.raises(spef.SpefError, match="totals"):
            spef.read(text)


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

EXPECTED_LINES = [
    "* Net a, 4.7f in all",
    "Rtt_a_1 a a__2 30",
    "Rtt_a_2 a__2 a__top/u.1_A 20",
    "Rtt_a_3 a__2 a__u2_A 40.5",
    "Ctt_a_1 a 0 1f",
    "Ctt_a_2 a__2 0 2f",
    "Ctt_a_3 a__top/u.1_A 0 0.5f",
    "Ctt_a_4 a__u2_A 0 0.5f",
    "Ctt_a_5 a__2 y__u3_A 0.4f",
    "* 1 coupling to nets outside the deck, grounded",
    "Ctt_a_6 a__2 0 0.3f",
    "* Net y, 2.8f in all",
    "Rtt_y_1 y y__u3_A 25",
    "Rtt_y_2 y__u3_A y__port 35",
    "Ctt_y_1 y 0 0.2f",
    "Ctt_y_2 y__u3_A 0 1.5f",
    "Ctt_y_3 y__port 0 0.6f",
    "Ctt_y_4 y__u3_A 0 0.1f",
    "* Net z, 0.6f in all",
    "Ctt_z_1 z 0 0.3f",
    "Ctt_z_2 z 0 0.2f",
    "* 1 coupling to nets outside the deck, grounded",
    "Ctt_z_3 z 0 0.1f",
]

# Input port a and output pins drive, u3:A joins y's node 3 through 0 ohm,
# z has no resistors
EXPECTED_NODES = {
    "a":              "a",
    ("top/u.1", "A"): "a__top/u.1_A",
    ("u2", "A"):      "a__u2_A",
    ("top/u.1", "Y"): "y",
    ("u3", "A"):      "y__u3_A",
    "y":              "y__port",
    ("u2", "Y"):      "z",
    ("u3", "B"):      "z",
}


def test_good_lines_and_nodes():
    lines, nodes = spef.wire_lines(spef.read(GOOD), DECK, "tt")
    assert lines == EXPECTED_LINES
    assert nodes == EXPECTED_NODES


def test_coupling_outside_grounded_inside_kept():
    lines, _ = spef.wire_lines(spef.read(GOOD), DECK, "tt")
    assert "Ctt_a_5 a__2 y__u3_A 0.4f" in lines
    assert "Ctt_a_6 a__2 0 0.3f" in lines
    assert not any("w" in line.split()[1:3] or line.split()[1].startswith("w__") for line in lines)


@pytest.mark.parametrize("deck", [["a", "y"], ["y", "a"]])
def test_coupling_inside_written_once(deck):
    lines, _ = spef.wire_lines(spef.read(GOOD), deck, "ss")
    between = [line for line in lines if {"a__2", "y__u3_A"} <= set(line.split())]
    assert len(between) == 1
    assert between[0].endswith(" 0.4f")


@pytest.mark.parametrize("deck", [["a", "y"], ["y", "a"]])
def test_coupling_sides_that_disagree_fail(deck):
    text = good_text().replace("5 *1:2 *2:3 0.0004\n*RES\n1 *5:Y", "5 *1:2 *2:3 0.0005\n*RES\n1 *5:Y")
    text = text.replace("*D_NET *2 0.0028", "*D_NET *2 0.0029")
    with pytest.raises(spef.SpefError, match="coupling between them"):
        spef.wire_lines(spef.read(text), deck, "tt")


# Hand sums of each net's caps, fF: grounds, couplings in and out of the deck
@pytest.mark.parametrize("net, hand", [("a", 1 + 2 + 0.5 + 0.5 + 0.4 + 0.3),
                                       ("y", 0.2 + 1.5 + 0.6 + 0.1 + 0.4),
                                       ("z", 0.3 + 0.2 + 0.1)])
def test_written_caps_make_the_total(net, hand):
    parasitics = spef.read(GOOD)
    lines, _ = spef.wire_lines(parasitics, DECK, "tt")
    assert capacitance(lines, net) == pytest.approx(hand, rel=1e-6)
    assert parasitics[net].total * 1e15 == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("joint", ["3 *2:3 *7:A 0 ", "3 *7:A *2:3 0 "])
def test_zero_ohm_piece_named_after_its_pin(joint):
    text = good_text().replace("3 *2:3 *7:A 0 ", joint)
    _, nodes = spef.wire_lines(spef.read(text), DECK, "tt")
    assert nodes[("u3", "A")] == "y__u3_A"


def test_net_without_resistors_is_one_node():
    _, nodes = spef.wire_lines(spef.read(GOOD), ["z"], "tt")
    assert nodes == {("u2", "Y"): "z", ("u3", "B"): "z"}


def test_missing_deck_net_fails():
    with pytest.raises(spef.SpefError, match="missing from the extraction: ps0_d1"):
        spef.wire_lines(spef.read(GOOD), DECK + ["ps0_d1"], "tt")


@pytest.mark.parametrize("old, new, deck, message", [
    ("*I *7:A I *D", "*I *7:A O *D", DECK, "2 drivers"),
    ("*P a I", "*P a O", DECK, "0 drivers"),
    ("3 *1:2 *6:A 40.5 \n", "", DECK, "not reached"),
    ("*3 z", "*3 Y", ["a", "y", "Y"], "clashes"),
    ("*3 z", "*3 z[0]", ["a", "y", "z[0]"], "ngspice"),
])
def test_unusable_net_fails(old, new, deck, message):
    text = good_text()
    assert old in text
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        spef.wire_lines(spef.read(text.replace(old, new, 1)), deck, "tt")


@pytest.mark.parametrize("prefix", ["", "t_t", "tt ss", None])
def test_bad_prefix_fails(prefix):
    with pytest.raises(spef.SpefError):
        spef.wire_lines(spef.read(GOOD), DECK, prefix)


def test_two_corners_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    parasitics = spef.read(GOOD)
    tt, nodes = spef.wire_lines(parasitics, DECK, "tt")
    ss, same = spef.wire_lines(parasitics, DECK, "ss")
    assert nodes == same
    names = [line.split()[0].lower() for line in tt + ss if not line.startswith("*")]
    assert len(names) == len(set(names))
    deck = ["* two corners", ".param vdd = 3.0", "va a 0 {vdd}", "vy y 0 0", "vz z 0 {vdd}",
            ".if (vdd == 3.3)", *tt, ".elseif (vdd == 3.0)", *ss, ".endif",
            ".control", "op", "print v(a__u2_A) @css_a_2[capacitance]", ".endc", ".end", ""]
    path = tmp_path / "corners.sp"
    path.write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-500:] + run.stderr[-500:]
    assert "error" not in (run.stdout + run.stderr).lower()
    assert re.search(r"v\(a__u2_a\) = 3\.0+e\+00", run.stdout), run.stdout[-500:]
    assert re.search(r"@css_a_2\[capacitance\] = 2\.0+e-15", run.stdout), run.stdout[-500:]

