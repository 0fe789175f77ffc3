# ------------------------------------------------------------------------------
# control.py  Stage control cells with set inputs
# ------------------------------------------------------------------------------

from zolp import layers, rules, template
from zolp.cells.completion import JOG, fingers, supplies
from zolp.cells.dand2 import CONTACT_HIGH, CONTACT_LOW, CONTACT_MID, jumper, pad, via, wire
from zolp.cells.frame import Cell, frame
from zolp.pcells import keeper, stack
from zolp.pcells.mos import Finger, Terminal, chain, finger_row, gate_contact, join_gate

N_LENGTH = template.NMOS_LENGTH
P_LENGTH = template.PMOS_LENGTH
NARROW   = 0.30    # one contact, Cnt.a plus twice Cnt.c
HALF     = rules.CNT_A / 2
LANDING  = rules.V1_A / 2 + 0.01            # half width of a Via1 landing across its Metal1
ALONG    = rules.V1_A / 2 + rules.V1_C1      # half length of a Via1 landing, end caps included


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def centre(item):
    """Centre of a placed gate or contact column."""
    return round((item[1] + item[2]) / 2, 4)


def down_contact(canvas, gate, y, left, right):
    """Gate contact of a PMOS-only gate below its band, GatPoly run down to it."""
    x = centre(gate)
    canvas.rect(layers.GATPOLY, gate[1], y, gate[2], gate[3] + rules.GAT_C)
    low, high = y - HALF, y + HALF
    return gate_contact(canvas, x, y, gate[1], gate[2],
                        pad=(min(left, x - HALF - rules.M1_C1), low, max(right, x + HALF + rules.M1_C1), high))


def stub(canvas, x, top, y):
    """Metal1 from a gate contact at height top down to a Via1 landing at y."""
    wire(canvas, x - LANDING, y - ALONG, x + LANDING, top)


def landing(x, y):
    """Metal1 box of a Via1 landing at (x, y) for a pin, 0.21 wide and 0.29 high."""
    return (x - LANDING, y - ALONG, x + LANDING, y + ALONG)


def strap(canvas, column, bottom, top):
    """Metal1 on a contact column from bottom to top."""
    wire(canvas, column[1], min(bottom, column[3]), column[2], max(top, column[4]))


# ------------------------------------------------------------------------------
# zolp_ac2_1, asymmetric C-element with set and delayed enable
# ------------------------------------------------------------------------------

# Gate columns of the NMOS rows and of the PMOS rows above them
AC2_SITES        = 25
AC2_NMOS_LEFT    = [0.72, 1.55]                                     # S, PC into the delay
AC2_NMOS_MIDDLE  = [2.89, 3.72, 5.02, 5.85, 6.55, 7.25, 8.155]      # N1, S, PC, ENABLE, B, A, keeper
AC2_NMOS_RIGHT   = [9.57, 10.40, 11.18]                             # XB inverter, SB, X
AC2_PMOS_MIDDLE  = [2.89, 3.72, 4.37, 5.02]                         # N1, S, PCD, PC
AC2_PMOS_RIGHT   = [6.55, 8.155]                                    # ENABLE, keeper

# Metal2 jumpers in the NMOS band, below every pin
AC2_JUMPER_SB    = 0.70
AC2_JUMPER_S     = 1.11
AC2_JUMPER_PC    = 1.52
AC2_JUMPER_XB    = 1.52    # right of the PC jumper's end
AC2_XB_DROP      = 9.17    # XB from the PMOS drain down to its jumper, on Metal2

# Pins on the Metal2 tracks x = 0.24 + 0.48 n
AC2_TRACK_S      = 0.72
AC2_TRACK_PC     = 1.20
AC2_TRACK_B      = 6.48
AC2_TRACK_A      = 6.96
AC2_TRACK_Q      = 11.76
AC2_PCD_RISER    = 3.21    # PCD from the NMOS side's row up to the PMOS side's
AC2_SB_VIA       = 0.315   # on the SB drains, its landing 0.09 inside the cell edge


def ac2_1(layout):
    """Q = S OR state. ENABLE = NOR(PC, PCD, S) lets A and B pull the state
    node X down. PCD is PC through two small inverters, so ENABLE stays low a
    fixed delay after PC falls, while PC rising clears X at once."""
    canvas, width = frame(layout, "zolp_ac2_1", AC2_SITES)

    # NMOS rows: delay's first inverter and SB inverter, the delay's second
    # inverter, the NOR and the state node, then the keeper's inverter and the NAND
    n_left_items = [Terminal("SB"), Finger("S", NARROW, N_LENGTH), Terminal("VSS"),
                    Finger("PC", NARROW, N_LENGTH), Terminal("N1")]
    n_middle_items = chain([Terminal("PCD"), Finger("N1", NARROW, N_LENGTH), Terminal("VSS"),
                            Finger("S", NARROW, N_LENGTH), Terminal("ENABLE"), Finger("PC", 1.00, N_LENGTH)],
                           stack.series(("A", "B", "ENABLE"), "X", "VSS")[::-1],
                           keeper.nmos("XB", "X", reverse=True))
    n_right_items = chain([Terminal("XB"), Finger("X", NARROW, N_LENGTH)],
                          stack.series(("X", "SB"), "Q", "VSS")[::-1])
    n_left = finger_row(canvas, "n", 0, n_left_items, AC2_NMOS_LEFT)
    n_middle = finger_row(canvas, "n", 0, n_middle_items, AC2_NMOS_MIDDLE)
    n_right = finger_row(canvas, "n", 0, n_right_items, AC2_NMOS_RIGHT)

    # PMOS rows: the same inverters, the NOR's series stack, the pull-up and
    # keeper, then the keeper's inverter and the NAND
    p_left_items = [Terminal("SB"), Finger("S", NARROW, P_LENGTH), Terminal("VDD"),
                    Finger("PC", NARROW, P_LENGTH), Terminal("N1")]
    p_middle_items = chain([Terminal("PCD"), Finger("N1", NARROW, P_LENGTH), Terminal("VDD")],
                           stack.series(("S", "PCD", "PC"), "VDD", "ENABLE", 1.50, P_LENGTH))
    p_right_items = chain([Terminal("VDD"), Finger("ENABLE", 1.50, P_LENGTH), Terminal("X")],
                          keeper.pmos("XB", "X", reverse=True))
    p_end_items = [Terminal("XB"), Finger("X", NARROW, P_LENGTH), Terminal("VDD"), Finger("SB", 1.50, P_LENGTH),
                   Terminal("Q"), Finger("X", 1.50, P_LENGTH), Terminal("VDD")]
    p_left = finger_row(canvas, "p", 0, p_left_items, AC2_NMOS_LEFT)
    p_middle = finger_row(canvas, "p", 0, p_middle_items, AC2_PMOS_MIDDLE)
    p_right = finger_row(canvas, "p", 0, p_right_items, AC2_PMOS_RIGHT)
    p_end = finger_row(canvas, "p", 0, p_end_items, AC2_NMOS_RIGHT)

    # Gate columns shared by both rows
    for nmos_gate, pmos_gate in [(n_left.gates[0], p_left.gates[0]), (n_left.gates[1], p_left.gates[1]),
                                 (n_middle.gates[0], p_middle.gates[0]), (n_middle.gates[1], p_middle.gates[1]),
                                 (n_middle.gates[2], p_middle.gates[3]), (n_middle.gates[6], p_right.gates[1]),
                                 (n_right.gates[0], p_end.gates[0]), (n_right.gates[1], p_end.gates[1]),
                                 (n_right.gates[2], p_end.gates[2])]:
        join_gate(canvas, nmos_gate, pmos_gate, JOG)

    # SB from both left drains to the output NAND, on a jumper
    sb_n, sb_p = n_left.columns[0], p_left.columns[0]
    wire(canvas, min(sb_n[1], sb_p[1]), AC2_JUMPER_SB, max(sb_n[2], sb_p[2]), sb_p[4])
    sb_gate = n_right.gates[1]
    pad(canvas, centre(sb_gate), CONTACT_LOW, centre(sb_gate), centre(sb_gate), sb_gate)
    stub(canvas, centre(sb_gate), CONTACT_LOW + HALF, AC2_JUMPER_SB)
    jumper(canvas, AC2_SB_VIA, centre(sb_gate), AC2_JUMPER_SB)

    # S pin over the SB inverter, jumper to the NOR's S
    s_left, s_right = n_left.gates[0], n_middle.gates[1]
    pad(canvas, centre(s_left), CONTACT_MID, centre(s_left), centre(s_left), s_left)
    stub(canvas, centre(s_left), CONTACT_MID + HALF, AC2_JUMPER_S)
    canvas.pin("S", *landing(AC2_TRACK_S, CONTACT_MID))
    pad(canvas, centre(s_right), CONTACT_LOW, centre(s_right), centre(s_right), s_right)
    stub(canvas, centre(s_right), CONTACT_LOW + HALF, AC2_JUMPER_S)
    jumper(canvas, centre(s_left), centre(s_right), AC2_JUMPER_S)

    # PC pin over the delay's first inverter, jumper to the NOR's PC
    pc_left, pc_right = n_left.gates[1], n_middle.gates[2]
    pad(canvas, centre(pc_left), CONTACT_MID, AC2_TRACK_PC - LANDING, centre(pc_left), pc_left)
    stub(canvas, centre(pc_left), CONTACT_MID + HALF, AC2_JUMPER_PC)
    canvas.pin("PC", AC2_TRACK_PC - LANDING, CONTACT_MID - ALONG, centre(pc_left) + LANDING, CONTACT_MID + ALONG)
    pad(canvas, centre(pc_right), CONTACT_LOW, centre(pc_right), centre(pc_right), pc_right)
    stub(canvas, centre(pc_right), CONTACT_LOW + HALF, AC2_JUMPER_PC)
    jumper(canvas, centre(pc_left), centre(pc_right), AC2_JUMPER_PC)

    # N1 from the first inverter's drains to the second inverter's gate
    n1_n, n1_p = n_left.columns[-1], p_left.columns[-1]
    wire(canvas, min(n1_n[1], n1_p[1]), n1_n[3], max(n1_n[2], n1_p[2]), n1_p[4])
    n1_gate = n_middle.gates[0]
    pad(canvas, centre(n1_gate), CONTACT_MID, n1_n[1], centre(n1_gate), n1_gate)

    # PCD from the second inverter's drains to the NOR's PCD gate, the NMOS
    # drain up to the low row and round the N1 contact to the high row
    pcd_n, pcd_p = n_middle.columns[0], p_middle.columns[0]
    pcd_gate = p_middle.gates[2]
    low, high = CONTACT_LOW - HALF, CONTACT_HIGH + HALF
    strap(canvas, pcd_n, pcd_n[3], CONTACT_LOW + HALF)
    wire(canvas, pcd_n[1], low, AC2_PCD_RISER + rules.CNT_A, CONTACT_LOW + HALF)
    wire(canvas, AC2_PCD_RISER, low, AC2_PCD_RISER + rules.CNT_A, high)
    strap(canvas, pcd_p, CONTACT_HIGH - HALF, pcd_p[4])
    down_contact(canvas, pcd_gate, CONTACT_HIGH, pcd_p[1], centre(pcd_gate))

    # ENABLE from the NOR's drains to the stack's foot and the pull-up gate
    en_n, en_p = n_middle.columns[2], p_middle.columns[-1]
    foot, pull_up = n_middle.gates[3], p_right.gates[0]
    strap(canvas, en_n, en_n[3], CONTACT_MID + HALF)
    strap(canvas, en_p, CONTACT_MID - HALF, en_p[4])
    pad(canvas, centre(foot), CONTACT_MID, en_n[1], centre(foot), foot)
    riser = centre(foot) - HALF
    wire(canvas, riser, CONTACT_MID - HALF, riser + rules.CNT_A, high)
    down_contact(canvas, pull_up, CONTACT_HIGH, riser, centre(pull_up))

    # Inputs A and B on the low row. B's Metal1 caps its contact above and
    # below, so that A's landing keeps M1.b
    b_gate, a_gate = n_middle.gates[4], n_middle.gates[5]
    b_box = landing(AC2_TRACK_B, CONTACT_LOW)
    b_box = (b_box[0] - 0.065, b_box[1], centre(b_gate) + HALF, b_box[3])    # M1.d
    canvas.rect(layers.GATPOLY, b_gate[1], b_gate[4] - rules.GAT_C, b_gate[2], CONTACT_LOW)
    gate_contact(canvas, centre(b_gate), CONTACT_LOW, b_gate[1], b_gate[2], pad=b_box)
    canvas.pin("B", *b_box)
    pad(canvas, centre(a_gate), CONTACT_LOW, AC2_TRACK_A, centre(a_gate), a_gate)
    canvas.pin("A", *landing(AC2_TRACK_A, CONTACT_LOW))

    # State node X, both drains to the gates of the keeper's inverter and the NAND
    x_n, x_p = n_middle.columns[4], p_right.columns[1]
    strap(canvas, x_n, x_n[3], CONTACT_MID + HALF)
    strap(canvas, x_p, CONTACT_MID - HALF, x_p[4])
    xb_gate, x_gate = n_right.gates[0], n_right.gates[2]
    pad(canvas, centre(xb_gate), CONTACT_MID, x_p[1], centre(xb_gate), xb_gate)
    pad(canvas, centre(x_gate), CONTACT_MID, centre(xb_gate), centre(x_gate), x_gate)

    # XB from both drains of its inverter to the keeper gate, on Metal2
    xb_n, xb_p = n_right.columns[0], p_end.columns[0]
    keeper_gate = n_middle.gates[6]
    strap(canvas, xb_n, xb_n[3], AC2_JUMPER_XB + ALONG)
    wire(canvas, AC2_XB_DROP - LANDING, AC2_JUMPER_XB - ALONG, AC2_XB_DROP + LANDING, AC2_JUMPER_XB + ALONG)
    xb_top = round((xb_p[3] + xb_p[4]) / 2, 3)
    wire(canvas, AC2_XB_DROP - LANDING, xb_top - 0.30, AC2_XB_DROP + LANDING, xb_top + ALONG)    # M1.d
    pad(canvas, centre(keeper_gate), CONTACT_LOW, centre(keeper_gate), centre(keeper_gate), keeper_gate)
    stub(canvas, centre(keeper_gate), CONTACT_LOW + HALF, AC2_JUMPER_XB)
    jumper(canvas, centre(keeper_gate), AC2_XB_DROP, AC2_JUMPER_XB)
    via(canvas, AC2_XB_DROP, xb_top)
    canvas.rect(layers.METAL2, AC2_XB_DROP - rules.M2_A / 2, AC2_JUMPER_XB, AC2_XB_DROP + rules.M2_A / 2,
                xb_top + rules.V1_A / 2 + rules.M2_C1)

    # Output Q, both drains of the NAND to a pin on the right edge
    q_n, q_p = n_right.columns[-1], p_end.columns[2]
    strap(canvas, q_p, CONTACT_HIGH - HALF, q_p[4])
    wire(canvas, q_p[1], CONTACT_HIGH - HALF, q_n[2], CONTACT_HIGH + HALF)
    canvas.pin("Q", q_n[1], q_n[3], AC2_TRACK_Q + LANDING, CONTACT_HIGH + HALF)

    # Supplies
    supplies(canvas, n_left, [p_left])
    supplies(canvas, n_middle, [p_middle, p_right])
    supplies(canvas, n_right, [p_end])

    ports = {"A": "INPUT", "B": "INPUT", "PC": "INPUT", "S": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    nmos = n_left_items + n_middle_items + n_right_items
    pmos = p_left_items + p_middle_items + p_right_items + p_end_items
    return Cell(canvas, width, "CORE", ports, fingers(nmos, "n") + fingers(pmos, "p"))


# ------------------------------------------------------------------------------
# zolp_nand2_1, NAND2 for EVALB
# ------------------------------------------------------------------------------

# The PMOS share Y between their gates, so the columns stand a contacted
# pitch apart and the NMOS pair keeps a longer bare node
NAND2_SITES   = 5
NAND2_COLUMNS = [0.72, 1.50]      # A, B
NAND2_TRACK_B = 1.68
NAND2_TRACK_Y = 0.24
NAND2_OUTPUT  = 1.69              # Y from the NMOS drain to the PMOS drain, under the pins


def nand2_1(layout):
    """Y = NOT (A AND B), NMOS in series, PMOS in parallel."""
    canvas, width = frame(layout, "zolp_nand2_1", NAND2_SITES)
    nmos_items = stack.series(("A", "B"), "Y", "VSS")
    pmos_items = [Terminal("VDD"), Finger("A", 1.50, P_LENGTH), Terminal("Y"), Finger("B", 1.50, P_LENGTH),
                  Terminal("VDD")]
    n = finger_row(canvas, "n", 0, nmos_items, NAND2_COLUMNS)
    p = finger_row(canvas, "p", 0, pmos_items, NAND2_COLUMNS)
    for nmos_gate, pmos_gate in zip(n.gates, p.gates):
        join_gate(canvas, nmos_gate, pmos_gate, JOG)

    # Inputs, A below the jog on its column's track and B above it beside its
    # column. A's box reaches left for M1.d, clear of Y below it
    a_gate, b_gate = n.gates[0], p.gates[1]
    a_box = landing(centre(a_gate), template.GATE_CONTACT_LOW)
    a_box = (a_box[0] - 0.115, a_box[1], a_box[2], a_box[3])
    gate_contact(canvas, centre(a_gate), template.GATE_CONTACT_LOW, a_gate[1], a_gate[2], pad=a_box)
    canvas.pin("A", *a_box)
    b_box = landing(NAND2_TRACK_B, template.GATE_CONTACT_HIGH)
    b_box = (centre(b_gate) - HALF, b_box[1], b_box[2], b_box[3])
    gate_contact(canvas, centre(b_gate), template.GATE_CONTACT_HIGH, b_gate[1], b_gate[2], pad=b_box)
    canvas.pin("B", *b_box)

    # Output Y, the NMOS drain at the left end to the PMOS drain between the gates
    y_n, y_p = n.columns[0], p.columns[1]
    strap(canvas, y_p, NAND2_OUTPUT - HALF, y_p[4])
    wire(canvas, y_n[1], NAND2_OUTPUT - HALF, y_p[2], NAND2_OUTPUT + HALF)
    canvas.pin("Y", NAND2_TRACK_Y - LANDING, y_n[3], y_n[2], NAND2_OUTPUT + HALF)

    supplies(canvas, n, [p])
    ports = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return Cell(canvas, width, "CORE", ports, fingers(nmos_items, "n") + fingers(pmos_items, "p"))


# ------------------------------------------------------------------------------
# zolp_nand3_1, NAND3 for the delayed EVALB
# ------------------------------------------------------------------------------

# The NAND2's columns with a third. Y takes the PMOS drains at the left end
# and between B and C, which keeps its run clear of the VSS drain at the
# right end of the NMOS stack
NAND3_SITES   = 7
NAND3_COLUMNS = [0.72, 1.50, 2.28]    # A, B, C
NAND3_TRACK_B = 1.20
NAND3_TRACK_C = 2.64
NAND3_TRACK_Y = 0.24
NAND3_OUTPUT  = 1.69                  # Y from the left drains to the drain between B and C
NAND3_A_TOP   = 2.385                 # A's landing runs up for M1.d, clear of Y on its left


def nand3_1(layout):
    """Y = NOT (A AND B AND C), NMOS in series from A at Y to C at VSS,
    PMOS in parallel."""
    canvas, width = frame(layout, "zolp_nand3_1", NAND3_SITES)
    nmos_items = stack.series(("A", "B", "C"), "Y", "VSS")
    pmos_items = [Terminal("Y"), Finger("A", 1.50, P_LENGTH), Terminal("VDD"), Finger("B", 1.50, P_LENGTH),
                  Terminal("Y"), Finger("C", 1.50, P_LENGTH), Terminal("VDD")]
    n = finger_row(canvas, "n", 0, nmos_items, NAND3_COLUMNS)
    p = finger_row(canvas, "p", 0, pmos_items, NAND3_COLUMNS)
    for nmos_gate, pmos_gate in zip(n.gates, p.gates):
        join_gate(canvas, nmos_gate, pmos_gate, JOG)

    # Input A on its column's track, low row
    a_gate = n.gates[0]
    a_box = landing(centre(a_gate), template.GATE_CONTACT_LOW)
    a_box = (a_box[0], a_box[1], a_box[2], NAND3_A_TOP)
    gate_contact(canvas, centre(a_gate), template.GATE_CONTACT_LOW, a_gate[1], a_gate[2], pad=a_box)
    canvas.pin("A", *a_box)

    # Input B left of its column, high row
    b_gate = p.gates[1]
    b_box = landing(NAND3_TRACK_B, template.GATE_CONTACT_HIGH)
    b_box = (b_box[0], b_box[1], centre(b_gate) + HALF, b_box[3])
    gate_contact(canvas, centre(b_gate), template.GATE_CONTACT_HIGH, b_gate[1], b_gate[2], pad=b_box)
    canvas.pin("B", *b_box)

    # Input C right of its column, low row
    c_gate = n.gates[2]
    c_box = landing(NAND3_TRACK_C, template.GATE_CONTACT_LOW)
    c_box = (centre(c_gate) - HALF, c_box[1], c_box[2], c_box[3])
    gate_contact(canvas, centre(c_gate), template.GATE_CONTACT_LOW, c_gate[1], c_gate[2], pad=c_box)
    canvas.pin("C", *c_box)

    # Output Y, both drains at the left end as the pin, across to the drain
    # between B and C
    y_n, y_p, y_middle = n.columns[0], p.columns[0], p.columns[2]
    canvas.pin("Y", NAND3_TRACK_Y - LANDING, y_n[3], max(y_n[2], y_p[2]), y_p[4])
    wire(canvas, y_p[2], NAND3_OUTPUT - HALF, y_middle[2], NAND3_OUTPUT + HALF)
    strap(canvas, y_middle, NAND3_OUTPUT - HALF, y_middle[4])

    supplies(canvas, n, [p])
    ports = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return Cell(canvas, width, "CORE", ports, fingers(nmos_items, "n") + fingers(pmos_items, "p"))


# ------------------------------------------------------------------------------
# zolp_c2s_1 and zolp_c2s_2, Muller C-elements with set
# ------------------------------------------------------------------------------

# Gate columns: the NAND's X and SB, the stack's SB, B and A, the keeper,
# then the keeper's inverter and the SB inverter
C2S_SITES        = 16
C2S_COLUMNS      = [0.72, 1.50, 2.33, 3.11, 3.81, 4.715]    # X, SB, SB, B, A, keeper
C2S_RIGHT        = [6.13, 6.96]                            # XB inverter, SB inverter
C2S_JUMPER_SB    = 1.11
C2S_BRIDGE       = 1.81    # GatPoly joining both SB gates, under the middle row
C2S_TRACK_A      = 3.60
C2S_TRACK_B      = 3.12
C2S_TRACK_S      = 6.96
C2S_TRACK_Q      = 0.24
C2S_XB_RISER     = 6.45    # XB from the PMOS side's row down to the NMOS side's
C2S_LANDING      = 1.565   # input landings, over the NMOS band

# Two stacks: the second series PMOS pair mirrored beside the first, A next
# to A, and the PMOS keeper in a column of its own. The NMOS rows stay as in
# one stack, and the right rows, S and the riser move three sites right
C2S2_SITES       = 19
C2S2_PMOS        = [4.59, 5.24, 6.12]    # second A, second B, PMOS keeper
C2S2_SHIFT       = 1.44                  # three sites
C2S2_BRIDGE_A    = (2.50, 2.70)          # GatPoly joining both A gates, Gat.b above the jog


def c2s(layout, stacks):
    """Q = S OR state. The state node X is pulled down by A, B and SB = NOT S
    and up by NOT A, NOT B or by SB low, so S clears the state and blocks the
    set. Q = NAND(X, SB), and the keeper holds X through XB = NOT X. Each of
    the given stacks is a series PMOS pair, B at X and A at VDD."""
    if isinstance(stacks, bool) or not isinstance(stacks, int) or stacks not in (1, 2):
        raise rules.RuleError(f"a C-element with set takes one or two series PMOS stacks, not {stacks!r}")
    sites, shift = (C2S_SITES, 0.0) if stacks == 1 else (C2S2_SITES, C2S2_SHIFT)
    right = [round(x + shift, 3) for x in C2S_RIGHT]
    riser = round(C2S_XB_RISER + shift, 3)
    canvas, width = frame(layout, f"zolp_c2s_{stacks}", sites)

    # NMOS rows: the NAND, the stack and the keeper, then both inverters
    n_items = chain(stack.series(("X", "SB"), "Q", "VSS"),
                    stack.series(("SB", "B", "A"), "VSS", "X"),
                    keeper.nmos("XB", "X", reverse=True))
    n_right_items = [Terminal("XB"), Finger("X", NARROW, N_LENGTH), Terminal("VSS"),
                     Finger("S", NARROW, N_LENGTH), Terminal("SB")]
    n = finger_row(canvas, "n", 0, n_items, C2S_COLUMNS)
    n_right = finger_row(canvas, "n", 0, n_right_items, right)

    # PMOS rows: the NAND's parallel pair, the SB pull-up, the A and B series
    # pull-ups and the keeper, then both inverters
    pull_up = stack.series(("B", "A"), "X", "VDD", 1.50, P_LENGTH)
    pull_ups = [pull_up] if stacks == 1 else [pull_up, pull_up[::-1]]
    p_keeper = keeper.pmos("XB", "X", reverse=stacks == 2)
    p_columns = C2S_COLUMNS if stacks == 1 else C2S_COLUMNS[:5] + C2S2_PMOS
    p_items = chain([Terminal("VDD"), Finger("X", 1.50, P_LENGTH), Terminal("Q"), Finger("SB", 1.50, P_LENGTH),
                     Terminal("VDD"), Finger("SB", 1.50, P_LENGTH), Terminal("X")],
                    *pull_ups, p_keeper)
    p_right_items = [Terminal("XB"), Finger("X", NARROW, P_LENGTH), Terminal("VDD"),
                     Finger("S", NARROW, P_LENGTH), Terminal("SB")]
    p = finger_row(canvas, "p", 0, p_items, p_columns)
    p_right = finger_row(canvas, "p", 0, p_right_items, right)

    # Gate columns shared by both rows, the keeper's too in one stack
    shared = 6 if stacks == 1 else 5
    for nmos_gate, pmos_gate in list(zip(n.gates[:shared], p.gates)) + list(zip(n_right.gates, p_right.gates)):
        join_gate(canvas, nmos_gate, pmos_gate, JOG)

    # Output Q, the NMOS drain at the left end to the PMOS drain between the
    # NAND's gates on the high row, clear of X on the middle row
    q_n, q_p = n.columns[0], p.columns[1]
    low, high = CONTACT_LOW - HALF, CONTACT_HIGH + HALF
    strap(canvas, q_p, CONTACT_HIGH - HALF, q_p[4])
    wire(canvas, q_n[1], CONTACT_HIGH - HALF, q_p[2], high)
    canvas.pin("Q", C2S_TRACK_Q - LANDING, q_n[3], q_n[2], high)

    # State node X on the middle row, from the NAND's gate to the keeper's inverter
    x_gate, xb_gate = n.gates[0], n_right.gates[0]
    x_n = n.columns[2]
    pad(canvas, centre(x_gate), CONTACT_MID, centre(x_gate), centre(xb_gate), x_gate)
    for column in p.columns:
        if column[0] == "X":
            strap(canvas, column, CONTACT_MID - HALF, column[4])
    strap(canvas, x_n, x_n[3], CONTACT_MID + HALF)
    pad(canvas, centre(xb_gate), CONTACT_MID, centre(xb_gate), centre(xb_gate), xb_gate)

    # SB from both inverter drains, on a jumper to the stack's SB, which a
    # GatPoly bridge joins to the NAND's SB
    sb_n, sb_p = n_right.columns[-1], p_right.columns[-1]
    sb_nand, sb_stack = n.gates[1], n.gates[2]
    wire(canvas, min(sb_n[1], sb_p[1]), sb_n[3], max(sb_n[2], sb_p[2]), sb_p[4])
    canvas.rect(layers.GATPOLY, sb_nand[1], C2S_BRIDGE - HALF - rules.CNT_D, sb_stack[2],
                C2S_BRIDGE + HALF + rules.CNT_D)
    pad(canvas, centre(sb_stack), CONTACT_LOW, centre(sb_stack), centre(sb_stack), sb_stack)
    stub(canvas, centre(sb_stack), CONTACT_LOW + HALF, C2S_JUMPER_SB)
    sb_via = centre(sb_n)
    jumper(canvas, centre(sb_stack), sb_via, C2S_JUMPER_SB)

    # Inputs A and B on the low row, their landings below it, since X runs on
    # the middle row above them
    b_gate, a_gate = n.gates[3], n.gates[4]
    for name, gate, track in (("B", b_gate, C2S_TRACK_B), ("A", a_gate, C2S_TRACK_A)):
        pad(canvas, centre(gate), CONTACT_LOW, track, centre(gate), gate)
        box = landing(track, C2S_LANDING)
        canvas.pin(name, box[0], box[1], box[2], CONTACT_LOW + HALF)

    # Second stack's gates, A on a GatPoly bridge from the first A and B on
    # the high row from a second contact on the first B
    if stacks == 2:
        first_b, first_a, second_a, second_b = p.gates[3], p.gates[4], p.gates[5], p.gates[6]
        canvas.rect(layers.GATPOLY, first_a[1], C2S2_BRIDGE_A[0], second_a[2], C2S2_BRIDGE_A[1])
        pad(canvas, centre(first_b), CONTACT_HIGH, centre(first_b), centre(second_b), first_b)
        down_contact(canvas, second_b, CONTACT_HIGH, centre(second_b), centre(second_b))

    # XB from the inverter's drains to the keeper gate, the NMOS drain on the
    # low row and the PMOS drain round the X contact on the high row
    xb_n, xb_p = n_right.columns[0], p_right.columns[0]
    keeper_gate = n.gates[5]
    strap(canvas, xb_n, xb_n[3], CONTACT_LOW + HALF)
    strap(canvas, xb_p, CONTACT_HIGH - HALF, xb_p[4])
    wire(canvas, xb_p[1], CONTACT_HIGH - HALF, riser + rules.CNT_A, high)
    wire(canvas, riser, low, riser + rules.CNT_A, high)
    pad(canvas, centre(keeper_gate), CONTACT_LOW, centre(keeper_gate), riser, keeper_gate)
    if stacks == 2:
        pmos_keeper = p.gates[-1]
        down_contact(canvas, pmos_keeper, CONTACT_LOW, centre(pmos_keeper), centre(pmos_keeper))

    # S pin over its inverter
    s_gate = n_right.gates[1]
    pad(canvas, centre(s_gate), CONTACT_MID, centre(s_gate), centre(s_gate), s_gate)
    box = landing(C2S_TRACK_S + shift, CONTACT_MID)
    canvas.pin("S", box[0], box[1] - 0.105, box[2], box[3] + 0.105)    # M1.d

    supplies(canvas, n, [p])
    supplies(canvas, n_right, [p_right])
    ports = {"A": "INPUT", "B": "INPUT", "S": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return Cell(canvas, width, "CORE", ports, fingers(n_items + n_right_items, "n") + fingers(p_items + p_right_items, "p"))


def c2s_1(layout):
    return c2s(layout, 1)


def c2s_2(layout):
    return c2s(layout, 2)
