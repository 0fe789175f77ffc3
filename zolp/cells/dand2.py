# ------------------------------------------------------------------------------
# dand2.py  Dual-rail domino AND2 stages, PS0 and lookahead
# ------------------------------------------------------------------------------

from zolp import layers, rules, template
from zolp.cells.frame import Cell, frame
from zolp.pcells import keeper, stack
from zolp.pcells.mos import Finger, Terminal, chain, finger_row, gate_contact, join_gate

SITES      = 20
NAND_STEP  = 0.78    # PC to EVALB column, a contacted PHI between the PMOS
N_LENGTH   = template.NMOS_LENGTH
P_LENGTH   = template.PMOS_LENGTH
HALF       = rules.CNT_A / 2

# Gate contact rows between the bands, off the Metal1 track grid. They
# stand M1.a plus M1.b apart, the lowest 0.15 um above the NMOS band (Cnt.e).
CONTACT_LOW  = 1.81
CONTACT_MID  = 2.15
CONTACT_HIGH = 2.49

# Gate columns, left island (rail 0) and right island (control and rail 1)
COLUMNS_LEFT  = [0.72, 1.625, 2.53, 3.365]
COLUMNS_RIGHT = [4.705, 5.535, 6.365, 7.065, 7.97, 8.875]
PRECHARGE     = [2.53, 7.065]

# B0 contact above the contact rows, beside the PMOS rows
B0_CONTACT    = 3.20

# Input pins, (left, bottom, right, top): each leaves room for a Via1 landing
# on a Metal2 track, 0.29 x 0.21 um, with M1.b around it
PINS = {"A0": (2.385, 1.73, 2.955, 2.23),
        "B0": (3.18,  2.95, 3.75,  3.45),
        "PC": (4.575, 1.85, 5.20,  2.23),
        "B1": (6.10,  1.73, 6.635, 2.23),
        "A1": (6.815, 1.73, 7.195, 2.23)}

# Twin's second control contact, off its column's centre to keep M1.b to the first
SECOND_CONTROL_CONTACT = 5.52
SECOND_CONTROL_PIN     = (5.39, 1.73, 5.80, 2.23)

# Second drain of X0, joined on Metal2 below the foot's jumper
X0_JUMPER     = 1.50
F_JUMPER      = 1.08


def wire(canvas, left, bottom, right, top):
    canvas.rect(layers.METAL1, left, bottom, right, top)


def contact_row(y):
    return y - HALF, y + HALF


def pad(canvas, x, y, left, right, gate):
    """Gate contact with a horizontal Metal1 pad from left to right, its
    ends at least M1.c1 beyond the contact, and GatPoly up from the gate."""
    low, high = contact_row(y)
    left = min(left, x - HALF - rules.M1_C1)
    right = max(right, x + HALF + rules.M1_C1)
    if gate[4] < y:
        canvas.rect(layers.GATPOLY, gate[1], gate[4] - rules.GAT_C, gate[2], y)
    return gate_contact(canvas, x, y, gate[1], gate[2], pad=(left, low, right, high))


# Drawing
def dand2_1(layout):
    """PS0 gate, phi = NOT PC."""
    return draw(layout, "zolp_dand2_1", lookahead=False)


def dand2la_1(layout):
    """Lookahead twin, phi = NAND(PC, EVALB)."""
    return draw(layout, "zolp_dand2la_1", lookahead=True)


def moved(box, shift):
    return (box[0] + shift, box[1], box[2] + shift, box[3])


def draw(layout, name, lookahead):
    """The PS0 gate, or its twin with the control inverter made a NAND2. The
    twin's control takes one more column, and everything right of it moves
    by NAND_STEP."""
    shift = NAND_STEP if lookahead else 0.0
    right_columns = ([COLUMNS_RIGHT[0]] + ([COLUMNS_RIGHT[0] + NAND_STEP] if lookahead else [])
                     + [column + shift for column in COLUMNS_RIGHT[1:]])
    precharge_right = PRECHARGE[1] + shift
    pins = dict(PINS, B1=moved(PINS["B1"], shift), A1=moved(PINS["A1"], shift))
    if lookahead:
        pins["EVALB"], pins["PC"] = PINS["PC"], SECOND_CONTROL_PIN
    canvas, width = frame(layout, name, SITES + (2 if lookahead else 0))
    control = 2 if lookahead else 1

    # NMOS rows: output, keeper and pull-down of rail 0, then control, foot and rail 1
    left_nmos = chain([Terminal("Z0"), Finger("X0", 1.00, N_LENGTH)],
                      keeper.nmos("Z0", "X0"),
                      stack.parallel(("A0", "B0"), "X0", "F"))
    # EVALB sits next to PHI, so that its fall cuts the stack's inner node
    # off and the early path never charges it, unlike the PC path
    if lookahead:
        nand = stack.series(("EVALB", "PC"), "PHI", "VSS")
    else:
        nand = [Terminal("PHI"), Finger("PC", 1.00, N_LENGTH), Terminal("VSS")]
    right_nmos = chain(nand,
                       stack.foot("PHI", "F")[::-1],
                       stack.series(("B1", "A1"), "F", "X1"),
                       keeper.nmos("Z1", "X1", reverse=True),
                       [Finger("X1", 1.00, N_LENGTH), Terminal("Z1")])
    n_left = finger_row(canvas, "n", 0, left_nmos, COLUMNS_LEFT)
    n_right = finger_row(canvas, "n", 0, right_nmos, right_columns)

    # PMOS rows: output, keeper and precharge of rail 0, then control, precharge, keeper and output of rail 1
    left_pmos = chain([Terminal("Z0"), Finger("X0", 1.50, P_LENGTH)],
                      keeper.pmos("Z0", "X0"),
                      [Finger("PHI", 1.50, P_LENGTH), Terminal("VDD")])
    if lookahead:
        nand = [Terminal("VDD"), Finger("EVALB", 1.50, P_LENGTH), Terminal("PHI"), Finger("PC", 1.50, P_LENGTH)]
    else:
        nand = [Terminal("PHI"), Finger("PC", 1.50, P_LENGTH)]
    right_pmos = chain(nand, [Terminal("VDD"), Finger("PHI", 1.50, P_LENGTH)],
                       keeper.pmos("Z1", "X1", reverse=True),
                       [Finger("X1", 1.50, P_LENGTH), Terminal("Z1")])
    p_left = finger_row(canvas, "p", 0, left_pmos, COLUMNS_LEFT[:2] + [PRECHARGE[0]])
    p_right = finger_row(canvas, "p", 0, right_pmos, right_columns[:control] + [precharge_right] + right_columns[-2:])

    # Gate columns shared by both rows
    join_gate(canvas, n_left.gates[0], p_left.gates[0], 2.64)
    join_gate(canvas, n_left.gates[1], p_left.gates[1], 2.30)
    for index in range(control):
        join_gate(canvas, n_right.gates[index], p_right.gates[index], 2.30)
    join_gate(canvas, n_right.gates[-2], p_right.gates[-2], 2.30)
    join_gate(canvas, n_right.gates[-1], p_right.gates[-1], 2.64)

    # Rail 0 output Z0, keeper gate and its route
    z0_left = 0.145
    z0 = (n_left.columns[0], p_left.columns[0])
    wire(canvas, z0_left, z0[0][3], max(z0[0][2], z0[1][2]), z0[1][4])
    pad(canvas, COLUMNS_LEFT[1], CONTACT_LOW, z0_left, COLUMNS_LEFT[1] + HALF, n_left.gates[1])

    # Rail 0 dynamic node X0, its inverter gate and the second drain
    x0 = (n_left.columns[2], p_left.columns[2])
    x0_left, x0_right = min(x0[0][1], x0[1][1]), max(x0[0][2], x0[1][2])
    wire(canvas, x0_left, x0[0][3], x0_right, x0[1][4])
    pad(canvas, COLUMNS_LEFT[0], CONTACT_HIGH, COLUMNS_LEFT[0] - HALF, x0_right, n_left.gates[0])
    drain = n_left.columns[4]
    jumper(canvas, (x0_left + x0_right) / 2, (drain[1] + drain[2]) / 2, X0_JUMPER)

    # Inputs A0 and B0
    pad(canvas, COLUMNS_LEFT[2], CONTACT_LOW, PINS["A0"][0], PINS["A0"][2], n_left.gates[2])
    pad(canvas, COLUMNS_LEFT[3], B0_CONTACT, PINS["B0"][0], PINS["B0"][2], n_left.gates[3])

    # Evaluation foot F, joined on Metal2 across the islands
    left, right = n_left.columns[3], n_right.columns[2]
    jumper(canvas, (left[1] + left[2]) / 2, (right[1] + right[2]) / 2, F_JUMPER)

    # Control PHI, from the PC inverter to the foot and the precharge gates
    phi = (n_right.columns[0], p_right.columns[1 if lookahead else 0])
    phi_left, phi_right = min(phi[0][1], phi[1][1]), max(phi[0][2], phi[1][2])
    if lookahead:
        wire(canvas, phi[0][1], phi[0][3], phi[0][2], contact_row(CONTACT_HIGH)[1])
        wire(canvas, phi[1][1], contact_row(CONTACT_HIGH)[0], phi[1][2], phi[1][4])
    else:
        wire(canvas, phi_left, phi[0][3], phi_right, phi[1][4])
    foot = right_columns[control]
    pad(canvas, foot, CONTACT_HIGH, foot, foot, n_right.gates[control])
    for precharge in (p_left.gates[2], p_right.gates[control]):
        centre = (precharge[1] + precharge[2]) / 2
        pad(canvas, centre, CONTACT_HIGH, centre, centre, precharge)
        canvas.rect(layers.GATPOLY, precharge[1], CONTACT_HIGH, precharge[2], precharge[3] + rules.GAT_C)
    low, high = contact_row(CONTACT_HIGH)
    wire(canvas, PRECHARGE[0] - HALF - rules.M1_C1, low, precharge_right + HALF + rules.M1_C1, high)

    # Control inputs PC and EVALB
    first = "EVALB" if lookahead else "PC"
    pad(canvas, right_columns[0], CONTACT_MID, pins[first][0], pins[first][2], n_right.gates[0])
    if lookahead:
        pad(canvas, SECOND_CONTROL_CONTACT, CONTACT_MID, pins["PC"][0], pins["PC"][2], n_right.gates[1])

    # Inputs B1 and A1
    pad(canvas, right_columns[control + 1], CONTACT_MID, pins["B1"][0], pins["B1"][2], n_right.gates[control + 1])
    pad(canvas, right_columns[control + 2], CONTACT_LOW, pins["A1"][0], pins["A1"][2], n_right.gates[control + 2])

    # Input pins around their gate contacts
    for pin, box in pins.items():
        canvas.pin(pin, *box)

    # Rail 1 dynamic node X1 and its inverter gate
    x1 = (n_right.columns[3], p_right.columns[-3])
    x1_left, x1_right = min(x1[0][1], x1[1][1]), max(x1[0][2], x1[1][2])
    wire(canvas, x1_left, x1[0][3], x1_right, x1[1][4])
    pad(canvas, right_columns[-1], CONTACT_HIGH, x1_left, right_columns[-1] + HALF, n_right.gates[-1])

    # Rail 1 output Z1 and keeper gate
    z1_right = 9.455 + shift
    z1 = (n_right.columns[5], p_right.columns[-1])
    z1_left = min(z1[0][1], z1[1][1])
    wire(canvas, z1_left, z1[0][3], z1_right, z1[1][4])
    pad(canvas, right_columns[-2], CONTACT_LOW, right_columns[-2] - HALF, z1_right, n_right.gates[-2])

    # Supplies
    for column in (n_left.columns[1], n_right.columns[1], n_right.columns[4]):
        wire(canvas, column[1], 0, column[2], column[4])
    supplies = [p_right.columns[0], p_right.columns[2], p_right.columns[4]] if lookahead else [p_right.columns[1], p_right.columns[3]]
    for column in [p_left.columns[1], p_left.columns[3]] + supplies:
        wire(canvas, column[1], column[3], column[2], template.ROW_HEIGHT)

    # Output labels
    canvas.pin("Z0", z0_left, z0[0][3], max(z0[0][2], z0[1][2]), z0[1][4])
    canvas.pin("Z1", z1_left, z1[0][3], z1_right, z1[1][4])

    ports = {"A0": "INPUT", "A1": "INPUT", "B0": "INPUT", "B1": "INPUT", "PC": "INPUT",
             "Z0": "OUTPUT", "Z1": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    if lookahead:
        ports = dict(list(ports.items())[:5] + [("EVALB", "INPUT")] + list(ports.items())[5:])
    devices = [("n", item.net, item.width, item.length) for item in left_nmos[1::2] + right_nmos[1::2]]
    devices += [("p", item.net, item.width, item.length) for item in left_pmos[1::2] + right_pmos[1::2]]
    return Cell(canvas, width, "CORE", ports, devices)


def jumper(canvas, left, right, y):
    """Metal2 from a Via1 at x = left to one at x = right, both at height y."""
    for x in (left, right):
        via(canvas, x, y)
    half = rules.V1_A / 2
    canvas.rect(layers.METAL2, left - half - rules.M2_C1, y - half - rules.M2_C, right + half + rules.M2_C1, y + half + rules.M2_C)


def via(canvas, x, y):
    """Via1 with Metal1 widened around it to V1.c and V1.c1."""
    half = rules.V1_A / 2
    canvas.rect(layers.VIA1, x - half, y - half, x + half, y + half)
    canvas.rect(layers.METAL1, x - half - 0.01, y - half - rules.V1_C1, x + half + 0.01, y + half + rules.V1_C1)
