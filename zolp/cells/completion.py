# ------------------------------------------------------------------------------
# completion.py  Completion OR2 and Muller C-elements
# ------------------------------------------------------------------------------

from zolp import layers, rules, template
from zolp.cells.dand2 import CONTACT_HIGH, CONTACT_LOW, pad, wire
from zolp.cells.frame import Cell, frame
from zolp.cells.logic import to_rail
from zolp.pcells import celement, keeper
from zolp.pcells.mos import Finger, Terminal, chain, finger_row, gate_contact, join_gate

N_LENGTH = template.NMOS_LENGTH
P_LENGTH = template.PMOS_LENGTH
JOG      = 2.30    # gate columns step from the NMOS to the PMOS length

# Output strips on the site centre x = 0.24
OUTPUT_LEFT = 0.135


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def input_pin(canvas, name, box, gate):
    """Gate contact centred in its pin box. Each box holds a Via1 landing
    on a Metal2 track, 0.29 x 0.21 um, with M1.b around it."""
    left, bottom, right, top = box
    x = round((gate[1] + gate[2]) / 2, 3)
    y = round((bottom + top) / 2, 3)
    if gate[4] < top:
        canvas.rect(layers.GATPOLY, gate[1], gate[4] - rules.GAT_C, gate[2], y)
    gate_contact(canvas, x, y, gate[1], gate[2], pad=box)
    canvas.pin(name, *box)


def output_strip(canvas, name, nmos_column, pmos_column):
    """Output from the NMOS to the PMOS drain, widened over the site centre."""
    right = max(nmos_column[2], pmos_column[2])
    canvas.pin(name, OUTPUT_LEFT, nmos_column[3], right, pmos_column[4])


def column_strip(canvas, nmos_column, pmos_column):
    """Join an NMOS and a PMOS drain above each other."""
    left = min(nmos_column[1], pmos_column[1])
    right = max(nmos_column[2], pmos_column[2])
    wire(canvas, left, nmos_column[3], right, pmos_column[4])
    return left, right


def fingers(items, kind):
    """Device list entries of a row's gates."""
    return [(kind, item.net, item.width, item.length) for item in items if isinstance(item, Finger)]


def supplies(canvas, nmos, pmos):
    """Strap every supply column of the rows to its rail."""
    for column in nmos.columns:
        if column[0] == "VSS":
            to_rail(canvas, column, "VSS")
    for row in pmos:
        for column in row.columns:
            if column[0] == "VDD":
                to_rail(canvas, column, "VDD")


# ------------------------------------------------------------------------------
# zolp_or2_1, NOR2 into an inverter
# ------------------------------------------------------------------------------

OR2_SITES   = 7
OR2_COLUMNS = [0.72, 1.55, 2.64]    # inverter, A, B
OR2_NOR_N   = 0.60                  # narrow, so that the input contacts sit just above
OR2_PINS    = {"A": (1.42,  1.24, 1.825, 1.56),
               "B": (2.495, 1.24, 2.785, 1.56)}
OR2_NODE    = 2.15                  # NOR output to the inverter gate


def or2_1(layout):
    canvas, width = frame(layout, "zolp_or2_1", OR2_SITES)

    # Rows: inverter, then the NOR, its output between A and B below and at the row end above
    nmos = [Terminal("Y"), Finger("X", 1.00, N_LENGTH), Terminal("VSS"), Finger("A", OR2_NOR_N, N_LENGTH),
            Terminal("X"), Finger("B", OR2_NOR_N, N_LENGTH), Terminal("VSS")]
    pmos = [Terminal("Y"), Finger("X", 1.50, P_LENGTH), Terminal("VDD"), Finger("A", 1.50, P_LENGTH),
            Terminal("X_A", contacted=False), Finger("B", 1.50, P_LENGTH), Terminal("X")]
    n = finger_row(canvas, "n", 0, nmos, OR2_COLUMNS)
    p = finger_row(canvas, "p", 0, pmos, OR2_COLUMNS)
    for index in range(3):
        join_gate(canvas, n.gates[index], p.gates[index], JOG)

    # Inputs
    for index, name in ((1, "A"), (2, "B")):
        input_pin(canvas, name, OR2_PINS[name], n.gates[index])

    # NOR output X, both drains to the inverter gate
    below, above = n.columns[2], p.columns[2]
    wire(canvas, below[1], below[3], below[2], OR2_NODE + rules.CNT_A / 2)
    wire(canvas, above[1], OR2_NODE - rules.CNT_A / 2, above[2], above[4])
    pad(canvas, OR2_COLUMNS[0], OR2_NODE, OR2_COLUMNS[0], above[2], n.gates[0])

    # Output and supplies
    output_strip(canvas, "Y", n.columns[0], p.columns[0])
    supplies(canvas, n, [p])
    ports = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return Cell(canvas, width, "CORE", ports, fingers(nmos, "n") + fingers(pmos, "p"))


# ------------------------------------------------------------------------------
# zolp_c2_1 and zolp_c2_2, static Muller C-elements with a weak keeper
# ------------------------------------------------------------------------------

# Gate columns: output inverter, keeper, A, B
C2_SITES    = 9
C2_COLUMNS  = [0.72, 1.625, 2.64, 3.60]
C2_PINS     = {"A": (2.495, 1.69, 2.785, 2.01),
               "B": (3.455, 1.69, 3.745, 2.01)}

# zolp_c2_2 mirrors the PMOS stack past the VDD contact, so its second B and
# A gates stand over no NMOS
C2_2_SITES   = 12
C2_2_COLUMNS = [4.38, 5.05]     # second B and A, PMOS only
C2_2_A_ROW   = 2.29             # A to its second gate, above the pins
C2_2_X_ROW   = 2.65             # X to its second drain, under the PMOS contacts


def c2_1(layout):
    return c_element(layout, "zolp_c2_1", C2_SITES, 1)


def c2_2(layout):
    return c_element(layout, "zolp_c2_2", C2_2_SITES, 2)


def c_element(layout, name, sites, pmos_fingers):
    """The C-element, Q = NOT X. The stacks drive X and the keeper holds it.
    Each PMOS of the stack has one finger, or two in zolp_c2_2."""
    canvas, width = frame(layout, name, sites)
    stack_n, stack_p = celement.stacks(("A", "B"), "X", pmos_fingers=pmos_fingers)
    columns = C2_COLUMNS + (C2_2_COLUMNS if pmos_fingers == 2 else [])

    # Rows: output inverter, keeper, stack
    nmos = chain([Terminal("Q"), Finger("X", 1.00, N_LENGTH)], keeper.nmos("Q", "X"), stack_n)
    pmos = chain([Terminal("Q"), Finger("X", 1.50, P_LENGTH)], keeper.pmos("Q", "X"), stack_p)
    n = finger_row(canvas, "n", 0, nmos, C2_COLUMNS)
    p = finger_row(canvas, "p", 0, pmos, columns)
    for nmos_gate, pmos_gate in zip(n.gates, p.gates):
        join_gate(canvas, nmos_gate, pmos_gate, JOG)

    # Inputs
    input_pin(canvas, "A", C2_PINS["A"], n.gates[2])
    input_pin(canvas, "B", C2_PINS["B"], n.gates[3])

    # State node X, keeper drains to the inverter gate
    _, state_right = column_strip(canvas, n.columns[2], p.columns[2])
    pad(canvas, C2_COLUMNS[0], CONTACT_HIGH, C2_COLUMNS[0], state_right, n.gates[0])

    # Output Q to the keeper gate
    output_strip(canvas, "Q", n.columns[0], p.columns[0])
    pad(canvas, C2_COLUMNS[1], CONTACT_LOW, OUTPUT_LEFT, C2_COLUMNS[1], n.gates[1])

    if pmos_fingers == 2:
        second_fingers(canvas, p, n.columns[2][1])
    supplies(canvas, n, [p])
    ports = {"A": "INPUT", "B": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return Cell(canvas, width, "CORE", ports, fingers(nmos, "n") + fingers(pmos, "p"))


def second_fingers(canvas, p, state_left):
    """Join the mirrored PMOS stack of zolp_c2_2 to B, A and X."""
    b_first, b_second, a_second = p.gates[3], p.gates[4], p.gates[5]
    half = rules.CNT_A / 2

    # Second B, GatPoly bridge to the first. It starts at the jog, since a
    # bridge above it left a notch under the first gate's step (Gat.b)
    canvas.rect(layers.GATPOLY, b_first[1], JOG, b_second[2], b_second[3])

    # Second A, from the A pin on Metal1
    left, _, right, top = C2_PINS["A"]
    x = round((a_second[1] + a_second[2]) / 2, 3)
    canvas.rect(layers.GATPOLY, a_second[1], C2_2_A_ROW, a_second[2], a_second[3])
    wire(canvas, left, top, right, C2_2_A_ROW + half)
    pad(canvas, x, C2_2_A_ROW, left, x, a_second)

    # Second drain of X, below the PMOS contacts
    drain = p.columns[-1]
    wire(canvas, state_left, C2_2_X_ROW - half, drain[2], C2_2_X_ROW + half)
    wire(canvas, drain[1], C2_2_X_ROW - half, drain[2], drain[4])
