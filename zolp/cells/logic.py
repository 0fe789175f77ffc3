# ------------------------------------------------------------------------------
# logic.py  Inverter, buffer and tie cells
# ------------------------------------------------------------------------------

from zolp import layers, rules, template
from zolp.cells.frame import Cell, frame
from zolp.pcells.mos import Finger, Terminal, finger_row, gate_contact, join_gate

NMOS_W   = 1.00
PMOS_W   = 1.50
HALF     = rules.CNT_A / 2
RAIL_TOP = template.RAIL_WIDTH / 2


def to_rail(canvas, column, rail):
    """Strap a contact column to its rail."""
    _, left, right, low, high = column
    if rail == "VSS":
        canvas.rect(layers.METAL1, left, 0, right, high)
    else:
        canvas.rect(layers.METAL1, left, low, right, template.ROW_HEIGHT)


def devices(nmos, pmos):
    return ([("n", item.net, item.width, item.length) for item in nmos[1::2]]
            + [("p", item.net, item.width, item.length) for item in pmos[1::2]])


# Inverter
def inverter(layout, name, input_net="A", output_net="Y"):
    canvas, width = frame(layout, name, 3)
    centre = 0.72
    nmos = [Terminal("VSS"), Finger(input_net, NMOS_W, template.NMOS_LENGTH), Terminal(output_net)]
    pmos = [Terminal("VDD"), Finger(input_net, PMOS_W, template.PMOS_LENGTH), Terminal(output_net)]
    n = finger_row(canvas, "n", 0, nmos, [centre])
    p = finger_row(canvas, "p", 0, pmos, [centre])
    join_gate(canvas, n.gates[0], p.gates[0], 2.40)

    # Input pad
    pad = gate_contact(canvas, centre, template.GATE_CONTACT_LOW, n.gates[0][1], n.gates[0][2])
    canvas.pin(input_net, *pad)

    # Supplies
    to_rail(canvas, n.columns[0], "VSS")
    to_rail(canvas, p.columns[0], "VDD")

    # Output strip on the site centre's Metal2 track
    low, high = n.columns[1][3], p.columns[1][4]
    left = min(n.columns[1][1], p.columns[1][1])
    canvas.pin(output_net, left, low, 1.295, high)
    return Cell(canvas, width, "CORE", {input_net: "INPUT", output_net: "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                devices(nmos, pmos))


def inv_1(layout):
    return inverter(layout, "zolp_inv_1")


# Ties
def tie(layout, name, output_net, high):
    """A tie output driven through a transistor whose gate is held by a
    diode-connected device of the other type, so the operating point is unique."""
    canvas, width = frame(layout, name, 3)
    centre = 0.72
    if high:
        nmos = [Terminal("VSS"), Finger("GATE", NMOS_W, template.NMOS_LENGTH), Terminal("GATE")]
        pmos = [Terminal("VDD"), Finger("GATE", PMOS_W, template.PMOS_LENGTH), Terminal(output_net)]
    else:
        nmos = [Terminal("VSS"), Finger("GATE", NMOS_W, template.NMOS_LENGTH), Terminal(output_net)]
        pmos = [Terminal("VDD"), Finger("GATE", PMOS_W, template.PMOS_LENGTH), Terminal("GATE")]
    n = finger_row(canvas, "n", 0, nmos, [centre])
    p = finger_row(canvas, "p", 0, pmos, [centre])
    join_gate(canvas, n.gates[0], p.gates[0], 2.40)
    to_rail(canvas, n.columns[0], "VSS")
    to_rail(canvas, p.columns[0], "VDD")

    # Diode connection, gate pad to the diode's drain
    diode, output = (n.columns[1], p.columns[1]) if high else (p.columns[1], n.columns[1])
    y = template.GATE_CONTACT_LOW if high else template.GATE_CONTACT_HIGH
    low, high_edge = y - HALF - rules.M1_C1, y + HALF + rules.M1_C1
    gate_contact(canvas, centre, y, n.gates[0][1], n.gates[0][2], pad=(centre - HALF, low, diode[2], high_edge))
    canvas.rect(layers.METAL1, diode[1], min(diode[3], low), diode[2], max(diode[4], high_edge))

    # Output strip on the site centre's Metal2 track
    left = output[1]
    canvas.pin(output_net, left, output[3], 1.295, output[4])
    return Cell(canvas, width, "CORE TIEHIGH" if high else "CORE TIELOW",
                {output_net: "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}, devices(nmos, pmos))


def tiehi(layout):
    return tie(layout, "zolp_tiehi", "HI", True)


def tielo(layout):
    return tie(layout, "zolp_tielo", "LO", False)


# Buffer
def buf_2(layout):
    """A small inverter into a two-finger inverter."""
    canvas, width = frame(layout, "zolp_buf_2", 7)
    centres = [0.72, 1.68, 2.64]
    n_len, p_len = template.NMOS_LENGTH, template.PMOS_LENGTH
    nmos = [Terminal("X"), Finger("A", 0.60, n_len), Terminal("VSS"), Finger("X", NMOS_W, n_len),
            Terminal("Y"), Finger("X", NMOS_W, n_len), Terminal("VSS")]
    pmos = [Terminal("X"), Finger("A", 0.90, p_len), Terminal("VDD"), Finger("X", PMOS_W, p_len),
            Terminal("Y"), Finger("X", PMOS_W, p_len), Terminal("VDD")]
    n = finger_row(canvas, "n", 0, nmos, centres)
    p = finger_row(canvas, "p", 0, pmos, centres)
    for index in range(3):
        join_gate(canvas, n.gates[index], p.gates[index], 2.40)

    # Second stage gates joined in poly
    canvas.rect(layers.GATPOLY, n.gates[1][1], 2.20, n.gates[2][2], 2.50)

    # Input
    pad = gate_contact(canvas, centres[0], template.GATE_CONTACT_HIGH, n.gates[0][1], n.gates[0][2])
    canvas.pin("A", *pad)

    # Internal node X, first stage drains to the second stage's gates
    x_left, x_right = n.columns[0][1], max(n.columns[0][2], p.columns[0][2])
    canvas.rect(layers.METAL1, x_left, n.columns[0][3], x_right, p.columns[0][4])
    route = 1.89
    gate_contact(canvas, centres[1], route, n.gates[1][1], n.gates[1][2],
                 pad=(x_left, route - HALF - rules.M1_C1, centres[1] + HALF, route + HALF + rules.M1_C1))

    # Supplies
    for index in (1, 3):
        to_rail(canvas, n.columns[index], "VSS")
        to_rail(canvas, p.columns[index], "VDD")

    # Output
    y_left = min(n.columns[2][1], p.columns[2][1])
    y_right = max(n.columns[2][2], p.columns[2][2])
    canvas.pin("Y", y_left, n.columns[2][3], y_right, p.columns[2][4])
    return Cell(canvas, width, "CORE", {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                devices(nmos, pmos))
