# ------------------------------------------------------------------------------
# test_pcells.py  Errors and geometry of the MOS finger rows
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from zolp import layers, rules, template
from zolp.pcells.mos import Finger, Terminal, finger_row, layout_x, row_width

N_LENGTH = template.NMOS_LENGTH
P_LENGTH = template.PMOS_LENGTH
LENGTH   = {"n": N_LENGTH, "p": P_LENGTH}


def single(kind, width, length=None):
    """One finger between two contacted terminals."""
    return [Terminal("S"), Finger("G", width, LENGTH[kind] if length is None else length), Terminal("D")]


def on_grid(value):
    return abs(value / rules.GRID - round(value / rules.GRID)) < 1e-6


def in_column(box, column):
    _, left, right, low, high = column
    return (left - 1e-9 <= box.left and box.right <= right + 1e-9
            and low - 1e-9 <= box.bottom and box.top <= high + 1e-9)


# ------------------------------------------------------------------------------
# Requests outside the template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, length, rule", [
    ("n", 1.005, N_LENGTH, r"above the NMOS band .*pSD.j1"),
    ("p", 1.505, P_LENGTH, r"above the PMOS band .*NW.c1"),
    ("n", 1.00,  0.445,    r"under Gat.a3"),
    ("p", 1.50,  0.395,    r"under Gat.a4"),
    ("n", 0.503, N_LENGTH, r"NMOS W = 0.503 um is off the 0.005 um manufacturing grid"),
    ("p", 0.503, P_LENGTH, r"PMOS W = 0.503 um is off the 0.005 um manufacturing grid"),
], ids=["nmos-w-above", "pmos-w-above", "nmos-l-short", "pmos-l-short", "nmos-w-grid", "pmos-w-grid"])
def test_finger_outside_template(canvas, contacts, kind, width, length, rule):
    with pytest.raises(rules.RuleError, match=rule):
        finger_row(canvas, kind, 0, single(kind, width, length), [0.72])
    assert contacts() == []


@pytest.mark.parametrize("kind, width, length", [
    ("n", 1.00, 0.45),
    ("p", 1.50, 0.40),
], ids=["nmos", "pmos"])
def test_finger_at_limit(canvas, kind, width, length):
    placed = finger_row(canvas, kind, 0, single(kind, width, length), [0.72])
    assert len(placed.gates) == 1 and len(placed.columns) == 2


def test_row_origin_off_grid(canvas):
    with pytest.raises(rules.RuleError, match="row origin = 0.0025 um is off"):
        finger_row(canvas, "n", 0.0025, single("n", 1.00))


# Gates placed by centres
@pytest.mark.parametrize("middle, centres, rule", [
    (Terminal("M"),                  [0.72, 1.50], r"gate B at 1.5 um is too close .*\(Cnt.f and Cnt.a\)"),
    (Terminal("M", contacted=False), [0.72, 1.41], r"gate B at 1.41 um is too close .*\(Gat.b1\)"),
], ids=["contacted", "series"])
def test_gates_too_close(canvas, middle, centres, rule):
    items = [Terminal("S"), Finger("A", 1.00, N_LENGTH), middle, Finger("B", 1.00, N_LENGTH), Terminal("D")]
    with pytest.raises(rules.RuleError, match=rule):
        finger_row(canvas, "n", 0, items, centres)


@pytest.mark.parametrize("middle, centres", [
    (Terminal("M"),                  [0.72, 1.55]),   # 0.45 + 0.38 apart
    (Terminal("M", contacted=False), [0.72, 1.42]),   # 0.45 + 0.25 apart
], ids=["contacted", "series"])
def test_gates_at_least_room(canvas, middle, centres):
    items = [Terminal("S"), Finger("A", 1.00, N_LENGTH), middle, Finger("B", 1.00, N_LENGTH), Terminal("D")]
    placed = finger_row(canvas, "n", 0, items, centres)
    assert [gate[0] for gate in placed.gates] == ["A", "B"]


def test_gate_off_grid_by_centre(canvas):
    with pytest.raises(rules.RuleError, match="gate G left edge .* is off"):
        finger_row(canvas, "n", 0, single("n", 1.00), [0.7225])


def test_wrong_centre_count(canvas):
    with pytest.raises(rules.RuleError, match="a row of 1 gates was given 2 centres"):
        finger_row(canvas, "n", 0, single("n", 1.00), [0.72, 1.68])


# Garbled item lists
GARBLED = [
    ([],                                                                 "alternates terminals and gates"),
    ([Terminal("S")],                                                    "alternates terminals and gates"),
    ([Terminal("S"), Finger("G", 1.00, N_LENGTH)],                       "alternates terminals and gates"),
    ([Terminal("S"), Finger("G", 1.00, N_LENGTH), Terminal("D"), Finger("H", 1.00, N_LENGTH)],
     "alternates terminals and gates"),
    ([Finger("G", 1.00, N_LENGTH), Terminal("S"), Finger("H", 1.00, N_LENGTH)], "item 0 .* must be a Terminal"),
    ([Terminal("S"), Terminal("M"), Terminal("D")],                      "item 1 .* must be a Finger"),
    ([Terminal("S"), Finger("G", 1.00, N_LENGTH), Finger("H", 1.00, N_LENGTH), Finger("K", 1.00, N_LENGTH),
      Terminal("D")],                                                    "item 2 .* must be a Terminal"),
]
GARBLED_IDS = ["empty", "terminal-only", "even-two", "even-four", "starts-on-gate", "no-gate", "gates-abut"]

@pytest.mark.parametrize("items, rule", GARBLED, ids=GARBLED_IDS)
def test_garbled_items(canvas, contacts, items, rule):
    with pytest.raises(rules.RuleError, match=rule):
        finger_row(canvas, "n", 0, items)
    assert contacts() == []


@pytest.mark.parametrize("items, rule", GARBLED, ids=GARBLED_IDS)
def test_garbled_items_placed(items, rule):
    with pytest.raises(rules.RuleError, match=rule):
        layout_x(items, 0.0)


@pytest.mark.parametrize("kind", ["x", "N", "", None])
def test_wrong_device_kind(canvas, contacts, kind):
    with pytest.raises(rules.RuleError, match="is neither n nor p"):
        finger_row(canvas, kind, 0, single("n", 1.00))
    assert contacts() == []


def test_wrong_device_kind_with_trial_limits(canvas):
    limits = (template.WELL_TIE_NMOS_BOTTOM, template.NMOS_TOP, template.WELL_TIE_NMOS_MAX_W)
    with pytest.raises(rules.RuleError, match="is neither n nor p"):
        finger_row(canvas, "x", 0, single("n", 1.00), limits=limits)


# ------------------------------------------------------------------------------
# Geometry a library user relies on
# ------------------------------------------------------------------------------

MIXED = [Terminal("X"), Finger("A", 0.60, N_LENGTH), Terminal("VSS"), Finger("B", 1.00, N_LENGTH),
         Terminal("M", contacted=False), Finger("C", 0.30, N_LENGTH), Terminal("Y")]


@pytest.mark.parametrize("kind, items, centres", [
    ("n", MIXED, None),
    ("n", MIXED, [0.72, 1.68, 2.40]),
    ("p", [Terminal("S"), Finger("A", 1.50, P_LENGTH), Terminal("D"), Finger("B", 0.90, P_LENGTH),
           Terminal("E")], [0.72, 1.68]),
], ids=["nmos-packed", "nmos-centred", "pmos-centred"])
def test_contacts_on_grid(canvas, contacts, kind, items, centres):
    placed = finger_row(canvas, kind, 0, items, centres)
    drawn = contacts()
    assert drawn
    for box in drawn:
        assert box.width() == pytest.approx(rules.CNT_A, abs=1e-9)
        assert box.height() == pytest.approx(rules.CNT_A, abs=1e-9)
        assert on_grid(box.left) and on_grid(box.bottom), f"contact {box} off the 5 nm grid"
    for _, left, right, low, high in placed.columns:
        assert all(on_grid(value) for value in (left, right, low, high))
    assert sum(len([box for box in drawn if in_column(box, column)]) for column in placed.columns) == len(drawn)


@pytest.mark.parametrize("kind, width, count", [
    ("n", 0.30, 1),
    ("n", 0.60, 1),
    ("n", 0.64, 2),
    ("n", 1.00, 3),
    ("p", 0.30, 1),
    ("p", 1.50, 4),
], ids=["nmos-0.30", "nmos-0.60", "nmos-0.64", "nmos-1.00", "pmos-0.30", "pmos-1.50"])
def test_contacts_per_terminal(canvas, contacts, kind, width, count):
    placed = finger_row(canvas, kind, 0, single(kind, width), [0.72])
    drawn = contacts()
    assert [len([box for box in drawn if in_column(box, column)]) for column in placed.columns] == [count, count]
    assert len(drawn) == 2 * count


# The keeper's drain keeps one contact, the smallest that serves
def test_contact_limit(canvas, contacts):
    items = [Terminal("S"), Finger("G", 1.00, N_LENGTH), Terminal("D", contacts=1)]
    placed = finger_row(canvas, "n", 0, items, [0.72])
    drawn = contacts()
    assert [len([box for box in drawn if in_column(box, column)]) for column in placed.columns] == [3, 1]


# A terminal takes the contacts of its narrower neighbour
def test_terminal_between_unequal_fingers(canvas, contacts):
    items = [Terminal("S"), Finger("A", 1.00, N_LENGTH), Terminal("M"), Finger("B", 0.30, N_LENGTH), Terminal("D")]
    placed = finger_row(canvas, "n", 0, items, [0.72, 1.68])
    drawn = contacts()
    assert [len([box for box in drawn if in_column(box, column)]) for column in placed.columns] == [3, 1, 1]


def test_series_node_has_no_contact(canvas, contacts):
    placed = finger_row(canvas, "n", 0, MIXED)
    assert [column[0] for column in placed.columns] == ["X", "VSS", "Y"]
    assert len(contacts()) == 3


# Packed rows
@pytest.mark.parametrize("items, width", [
    (single("n", 1.00),                                                                 0.34 + 0.45 + 0.34),
    (single("p", 1.50),                                                                 0.34 + 0.40 + 0.34),
    ([Terminal("S"), Finger("A", 1.00, N_LENGTH), Terminal("M"), Finger("B", 1.00, N_LENGTH), Terminal("D")],
     0.34 + 0.45 + 0.38 + 0.45 + 0.34),
    ([Terminal("S"), Finger("A", 1.00, N_LENGTH), Terminal("M", contacted=False), Finger("B", 1.00, N_LENGTH),
      Terminal("D")],                                                                   0.34 + 0.45 + 0.25 + 0.45 + 0.34),
    ([Terminal("S", contacted=False), Finger("A", 1.00, N_LENGTH), Terminal("D")],      0.23 + 0.45 + 0.34),
], ids=["nmos", "pmos", "contacted-pair", "series-pair", "bare-end"])
def test_packed_row_width(items, width):
    assert row_width(items) == pytest.approx(width, abs=1e-9)


def test_packed_row_starts_at_origin():
    edges = layout_x(single("n", 1.00), 0.155)
    assert edges[0] == pytest.approx(0.155) and edges[1] == pytest.approx(0.155 + 0.34)


# Activ on the band's rail side
@pytest.mark.parametrize("kind, width, bottom, top", [
    ("n", 0.60, template.NMOS_BOTTOM, template.NMOS_BOTTOM + 0.60),
    ("p", 0.90, template.PMOS_TOP - 0.90, template.PMOS_TOP),
], ids=["nmos", "pmos"])
def test_gate_on_rail_side(canvas, kind, width, bottom, top):
    placed = finger_row(canvas, kind, 0, single(kind, width), [0.72])
    _, left, right, poly_bottom, poly_top = placed.gates[0]
    assert right - left == pytest.approx(LENGTH[kind])
    assert poly_bottom == pytest.approx(bottom - rules.GAT_C)
    assert poly_top == pytest.approx(top + rules.GAT_C)


# ------------------------------------------------------------------------------
# Unequal neighbours in both orders
# ------------------------------------------------------------------------------

def pair(left, right):
    """Two NMOS fingers on a shared contacted terminal."""
    return [Terminal("S"), Finger("A", left, N_LENGTH), Terminal("M"), Finger("B", right, N_LENGTH), Terminal("D")]


# Two contacts need 0.64 um of Activ
@pytest.mark.parametrize("left, right, counts", [
    (0.30,  1.00, [1, 1, 3]),
    (0.635, 1.00, [1, 1, 3]),
    (1.00,  0.635, [3, 1, 1]),
    (0.64,  1.00, [2, 2, 3]),
    (1.00,  0.64, [3, 2, 2]),
], ids=["narrow-first", "under-two-first", "under-two-last", "two-first", "two-last"])
def test_terminal_takes_the_narrower_neighbour(canvas, contacts, left, right, counts):
    placed = finger_row(canvas, "n", 0, pair(left, right), [0.72, 1.68])
    drawn = contacts()
    assert [len([box for box in drawn if in_column(box, column)]) for column in placed.columns] == counts


@pytest.mark.parametrize("left, right", [
    (1.00,  0.30),
    (0.30,  1.00),
    (1.00,  0.995),
    (0.995, 1.00),
], ids=["wide-first", "narrow-first", "one-step-first", "one-step-last"])
def test_wide_activ_stops_short_of_the_narrow_gate(canvas, left, right):
    placed = finger_row(canvas, "n", 0, pair(left, right), [0.72, 1.68])
    narrow = min(left, right)
    strip = db.Region(db.DBox(placed.left, template.NMOS_BOTTOM + narrow, placed.right, template.NMOS_BOTTOM + 1.00)
                      .to_itype(0.001))
    wide = (canvas.region(layers.ACTIV) & strip).bbox().to_dtype(0.001)
    (_, a_left, a_right, _, _), (_, b_left, b_right, _, _) = placed.gates
    if left > right:
        assert wide.right == pytest.approx(b_left - rules.CNT_F)
        assert wide.left < a_left
    else:
        assert wide.left == pytest.approx(a_right + rules.CNT_F)
        assert wide.right > b_right
