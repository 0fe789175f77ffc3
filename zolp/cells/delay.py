# ------------------------------------------------------------------------------
# delay.py  Enable delay cells, chains of inverters
# ------------------------------------------------------------------------------

from zolp import rules, template
from zolp.cells.completion import JOG, column_strip, fingers, supplies
from zolp.cells.control import HALF, LANDING, NARROW, centre, landing
from zolp.cells.dand2 import pad
from zolp.cells.frame import Cell, frame
from zolp.pcells.mos import Finger, Terminal, finger_row, gate_contact, join_gate, row_width

N_LENGTH = template.NMOS_LENGTH
P_LENGTH = template.PMOS_LENGTH

# Output inverter, zolp_inv_1's sizes, so that the cell drives a drive-1
# load. With a minimum one, Y did not settle within 2.7 ns into 40 fF.
OUTPUT_NMOS = 1.00
OUTPUT_PMOS = 1.50

# Contact rows between the bands
STEP     = template.GATE_CONTACT_HIGH   # a pair's first output to its second gate
BRANCH   = template.GATE_CONTACT_LOW    # input A, and each later pair's input on GatPoly

# Input A's landing runs down from its top for M1.d at the landing's width
A_HEIGHT = 0.43

# A pair's second output takes GatPoly under the next pair's first drain.
# Its contact stands Gat.b clear of the gate before it
BRANCH_GAP = rules.GAT_B + rules.CNT_D + HALF


# ------------------------------------------------------------------------------
# Inverter chain
# ------------------------------------------------------------------------------

def pair_items(inputs, outputs, supply, length, last=NARROW):
    """Two inverters of one row sharing their supply contact."""
    return [Terminal(outputs[0]), Finger(inputs[0], NARROW, length), Terminal(supply),
            Finger(inputs[1], last, length), Terminal(outputs[1])]


# Each pair of inverters shares its supply contacts. Facing drains of two
# pairs are different nets, so the pairs stand Act.b apart. The last pair
# sits against the right edge, which puts Y under the last Metal2 track
def chain(layout, stages):
    """Y = A through an even number of minimum inverters and an output inverter."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 4 or stages % 2:
        raise rules.RuleError(f"a delay chain takes an even number of inverters from four, not {stages!r}")
    pairs = stages // 2
    outputs = [f"N{index}" for index in range(1, stages)] + ["Y"]
    inputs = ["A"] + outputs[:-1]
    nmos_items = [pair_items(inputs[2 * n:2 * n + 2], outputs[2 * n:2 * n + 2], "VSS", N_LENGTH,
                             OUTPUT_NMOS if n == pairs - 1 else NARROW) for n in range(pairs)]
    pmos_items = [pair_items(inputs[2 * n:2 * n + 2], outputs[2 * n:2 * n + 2], "VDD", P_LENGTH,
                             OUTPUT_PMOS if n == pairs - 1 else NARROW) for n in range(pairs)]

    # Width and the Activ origin of each pair
    pair_width = row_width(nmos_items[0])
    sites = template.sites(2 * template.ACTIV_INSET + pairs * pair_width + (pairs - 1) * rules.ACT_B)
    canvas, width = frame(layout, f"zolp_dly{stages}_1", sites)
    origins = [template.ACTIV_INSET + n * (pair_width + rules.ACT_B) for n in range(pairs - 1)]
    origins.append(width - template.ACTIV_INSET - pair_width)

    before = None
    for n, origin in enumerate(origins):
        row_n = finger_row(canvas, "n", round(origin, 3), nmos_items[n])
        row_p = finger_row(canvas, "p", 0, pmos_items[n], [centre(gate) for gate in row_n.gates])
        for nmos_gate, pmos_gate in zip(row_n.gates, row_p.gates):
            join_gate(canvas, nmos_gate, pmos_gate, JOG)
        first, second = row_n.gates[0], row_p.gates[1]

        # Input A on its column's track
        if before is None:
            a_box = landing(centre(first), BRANCH)
            a_box = (a_box[0], a_box[3] - A_HEIGHT, a_box[2], a_box[3])
            gate_contact(canvas, centre(first), BRANCH, first[1], first[2], pad=a_box)
            canvas.pin("A", *a_box)

        # Input from the pair before, its contact beside that pair's last
        # drain and GatPoly from there to the gate
        else:
            strip_left, last_gate = before
            x = round(last_gate[2] + BRANCH_GAP, 3)
            gate_contact(canvas, x, BRANCH, x, first[2],
                         pad=(strip_left, BRANCH - HALF - rules.M1_C1, x + HALF, BRANCH + HALF + rules.M1_C1))

        # First output to the second gate
        step_left, _ = column_strip(canvas, row_n.columns[0], row_p.columns[0])
        pad(canvas, centre(second), STEP, step_left, centre(second), second)

        # Second output, to the next pair or as Y
        last_n, last_p = row_n.columns[-1], row_p.columns[-1]
        if n + 1 < pairs:
            strip_left, _ = column_strip(canvas, last_n, last_p)
            before = (strip_left, row_n.gates[1])
        else:
            track = width - template.SITE_WIDTH / 2
            canvas.pin("Y", min(last_n[1], last_p[1]), last_n[3], track + LANDING, last_p[4])

        supplies(canvas, row_n, [row_p])

    ports = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    devices = [device for items in nmos_items for device in fingers(items, "n")]
    devices += [device for items in pmos_items for device in fingers(items, "p")]
    return Cell(canvas, width, "CORE", ports, devices)


def dly4_1(layout):
    return chain(layout, 4)
