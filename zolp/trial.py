# ------------------------------------------------------------------------------
# trial.py  NMOS band trial, one domino rail per band
# ------------------------------------------------------------------------------

import dataclasses

from zolp import drawing, layers, rules, template
from zolp.cells.frame import Cell, frame
from zolp.cells.logic import to_rail
from zolp.pcells.mos import (Finger, Terminal, contact_count, finger_row, gate_contact, join_gate, layout_x,
                             snap_down, terminal_length)

# Devices of one rail
PRECHARGE_W  = 1.00
INVERTER_PW  = 1.50
KEEPER_W     = 0.30
KEEPER_L     = 0.60
JOG          = 2.40    # NMOS to PMOS gate length, as in zolp_inv_1

# Rules not in zolp.rules
NW_F1        = 0.62    # NW.f1   NWell space to a thick substrate tie

HALF         = rules.CNT_A / 2
RAIL_TOP     = template.RAIL_WIDTH / 2
LOW          = template.GATE_CONTACT_LOW
HIGH         = template.GATE_CONTACT_HIGH
TAP          = "zolp_trial_welltap"
TAP_SITES    = 3


@dataclasses.dataclass
class Band:
    """An NMOS band of the trial and the cell drawn in it."""
    cell: str
    bottom: float
    width: float

    @property
    def top(self):
        return round(self.bottom + self.width, 3)

    @property
    def limits(self):
        return (self.bottom, self.top, self.width)


BANDS = [
    Band("zolp_trial_railtie", template.NMOS_BOTTOM, template.NMOS_MAX_W),                      # P+ tie under VSS
    Band("zolp_trial_welltie", template.WELL_TIE_NMOS_BOTTOM, template.WELL_TIE_NMOS_MAX_W),    # P+ tie in the tap
]
WELL_TIE = BANDS[1]


# ------------------------------------------------------------------------------
# Domino rail
# ------------------------------------------------------------------------------

def keeper_contacts_clear_rail(band):
    """The keeper's one-contact terminals at the band's foot keep M1.e to the VSS rail."""
    low = band.bottom + rules.CNT_C - rules.M1_C1
    return low - RAIL_TOP >= rules.M1_E - 1e-9


def nmos_rows(band):
    """Items, left end and band limits of each NMOS row, packed from the side keep-out."""
    width, length = band.width, template.NMOS_LENGTH
    stack = [Terminal("VSS"), Finger("PHI", width, length), Terminal("F"), Finger("B1", width, length),
             Terminal("N", contacted=False), Finger("A1", width, length), Terminal("X")]
    output = [Finger("Z", KEEPER_W, KEEPER_L), Terminal("VSS"), Finger("X", width, length), Terminal("Z")]
    start = template.ACTIV_INSET
    if keeper_contacts_clear_rail(band):
        return [(stack + output, start, band.limits)]

    # Raise the keeper off the band's foot and let its drain and source contacts
    # serve A1 and the inverter too, as the one-row layout does. At the foot of
    # the well-tie band those contacts would sit 0.10 from the VSS rail (M1.e).
    edges = layout_x(stack + output, start)
    keeper_left, inverter_left = edges[7], edges[9]
    keeper_bottom = RAIL_TOP + rules.M1_E + rules.M1_C1 - rules.CNT_C
    stack[-1] = Terminal("X", contacted=False)
    keeper = [Terminal("X"), output[0], Terminal("VSS")]
    inverter = [Terminal("VSS", contacted=False)] + output[2:]
    return [(stack, start, band.limits),
            (keeper, round(keeper_left - terminal_length(keeper[0], True), 3), (keeper_bottom, band.top, width)),
            (inverter, round(inverter_left - terminal_length(inverter[0], True), 3), band.limits)]


def drawn_right(band):
    """Right end of the NMOS Activ, the widest row of the cell."""
    return max(layout_x(items, x)[-1] for items, x, _ in nmos_rows(band))


def column(columns, net):
    found = [item for item in columns if item[0] == net]
    if len(found) != 1:
        raise rules.RuleError(f"expected one contact column of {net}, found {len(found)}")
    return found[0]


def domino_rail(layout, band):
    """Precharge, A1-B1 stack over the foot, full keeper and output inverter."""
    canvas, width = frame(layout, band.cell, template.sites(drawn_right(band) + template.ACTIV_INSET))

    # NMOS rows
    placed = [finger_row(canvas, "n", x, items, limits=limits) for items, x, limits in nmos_rows(band)]
    n_gates = {gate[0]: gate for row in placed for gate in row.gates}
    n_columns = [item for row in placed for item in row.columns]
    centre = {net: (gate[1] + gate[2]) / 2 for net, gate in n_gates.items()}

    # PMOS rows
    p_len = template.PMOS_LENGTH
    precharge = [Terminal("VDD"), Finger("PHI", PRECHARGE_W, p_len), Terminal("X")]
    output = [Terminal("X"), Finger("Z", KEEPER_W, KEEPER_L), Terminal("VDD"), Finger("X", INVERTER_PW, p_len),
              Terminal("Z")]
    left = finger_row(canvas, "p", 0, precharge, [centre["PHI"]])
    right = finger_row(canvas, "p", 0, output, [centre["Z"], centre["X"]])

    # Gate columns
    join_gate(canvas, n_gates["PHI"], left.gates[0], JOG)
    join_gate(canvas, n_gates["Z"], right.gates[0], JOG)
    join_gate(canvas, n_gates["X"], right.gates[1], JOG)

    # Inputs
    for net, y in (("PHI", LOW), ("B1", HIGH), ("A1", LOW)):
        _, poly_left, poly_right, _, poly_top = n_gates[net]
        if net != "PHI":
            canvas.rect(layers.GATPOLY, poly_left, poly_top - rules.GAT_C, poly_right, y)
        pad = gate_contact(canvas, centre[net], y, poly_left, poly_right)
        canvas.pin(net, *pad)

    # Supplies
    for item in n_columns:
        if item[0] == "VSS":
            to_rail(canvas, item, "VSS")
    for item in left.columns + right.columns:
        if item[0] == "VDD":
            to_rail(canvas, item, "VDD")

    # Dynamic node X, drains to the inverter gate
    x_n, x_right, x_left = column(n_columns, "X"), column(right.columns, "X"), column(left.columns, "X")
    x_low, x_high = min(x_n[1], x_right[1]), max(x_n[2], x_right[2])
    canvas.rect(layers.METAL1, x_low, x_n[3], x_high, x_right[4])
    canvas.rect(layers.METAL1, x_left[1], x_right[3], x_high, x_right[4])
    gate_contact(canvas, centre["X"], LOW, *n_gates["X"][1:3],
                 pad=(x_low, LOW - HALF, centre["X"] + HALF + rules.M1_C1, LOW + HALF))

    # Output Z, drains to the keeper gate
    z_n, z_p = column(n_columns, "Z"), column(right.columns, "Z")
    z_low, z_high = min(z_n[1], z_p[1]), max(z_n[2], z_p[2])
    gate_contact(canvas, centre["Z"], HIGH, *n_gates["Z"][1:3],
                 pad=(centre["Z"] - HALF - rules.M1_C1, HIGH - HALF, z_low, HIGH + HALF))
    canvas.pin("Z", z_low, z_n[3], z_high, z_p[4])

    devices = ([("n", net, band.width, template.NMOS_LENGTH) for net in ("PHI", "B1", "A1", "X")]
               + [("n", "Z", KEEPER_W, KEEPER_L), ("p", "PHI", PRECHARGE_W, p_len),
                  ("p", "Z", KEEPER_W, KEEPER_L), ("p", "X", INVERTER_PW, p_len)])
    ports = {"PHI": "INPUT", "A1": "INPUT", "B1": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    return Cell(canvas, width, "CORE", ports, devices)


# ------------------------------------------------------------------------------
# Well-tie tap
# ------------------------------------------------------------------------------

def tap_bounds(band=WELL_TIE):
    """Least width of each tie of the well-tie tap, and the substrate tie's
    vertical room, from the kit's rules."""
    tie = 2 * rules.CNT_C + rules.CNT_A
    substrate_side = max(rules.PSD_J1 - template.GATE_INSET + rules.PSD_C1,    # pSD.j1 to a neighbour's gate
                         rules.TGO_A)                                          # TGO.a at a row end
    well_side = max(rules.NW_E1 - template.NWELL_BESIDE, rules.TGO_A)         # NW.e1, TGO.a
    return {
        "substrate_tie_um": round(2 * substrate_side + tie, 3),
        "well_tie_um":      round(2 * well_side + tie, 3),
        "tie_top_max":      round(template.NWELL_BOTTOM - NW_F1, 3),           # NW.f1
        "implant_low_min":  round(rules.PSD_J1 - band.bottom, 3),              # pSD.j1, flipped row below
        "band_top_max":     round(template.NWELL_BOTTOM - rules.NW_D1, 3),     # NW.d1
    }


def well_tap(layout, band=WELL_TIE):
    """N+ tie under VDD as zolp_tap, P+ tie across the band in the tap's own PWell."""
    bounds = tap_bounds(band)
    canvas, width = frame(layout, TAP, TAP_SITES)
    if width < max(bounds["substrate_tie_um"], bounds["well_tie_um"]) - 1e-9:
        raise rules.RuleError(f"{TAP}: {width} um is narrower than its ties need")
    middle = width / 2
    left, right = template.TIE_INSET, width - template.TIE_INSET

    # NWell tie under VDD
    top = template.ROW_HEIGHT
    canvas.rect(layers.ACTIV, left, top - template.TIE_HALF, right, top + template.TIE_HALF)
    canvas.rect(layers.CONT, middle - HALF, top - HALF, middle + HALF, top + HALF)

    # Substrate tie in the band
    bottom, high = band.bottom, band.top
    if high > bounds["tie_top_max"] + 1e-9 or bottom - rules.PSD_C1 < bounds["implant_low_min"] - 1e-9:
        raise rules.RuleError(f"{TAP}: substrate tie {bottom} to {high} breaks NW.f1 or pSD.j1")
    canvas.rect(layers.ACTIV, left, bottom, right, high)
    canvas.rect(layers.PSD, left - rules.PSD_C1, bottom - rules.PSD_C1, right + rules.PSD_C1, high + rules.PSD_C1)
    count = contact_count(high - bottom)
    stack = count * rules.CNT_A + (count - 1) * rules.CNT_B
    first = snap_down((bottom + high - stack) / 2)
    for n in range(count):
        y = first + n * (rules.CNT_A + rules.CNT_B)
        canvas.rect(layers.CONT, middle - HALF, y, middle + HALF, y + rules.CNT_A)
    canvas.rect(layers.METAL1, middle - HALF, 0, middle + HALF, first + stack + rules.M1_C1)
    return Cell(canvas, width, "CORE WELLTAP", {"VDD": "INOUT", "VSS": "INOUT"}, [])


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def cells():
    drawers = {band.cell: (lambda layout, band=band: domino_rail(layout, band)) for band in BANDS}
    drawers[TAP] = well_tap
    return drawers


def main(argv=None):
    args = drawing.arguments("zolp.trial", "build/band_trial/gds", "build/band_trial/lef", argv)

    # Cells
    for name, cell in drawing.write(cells(), args):
        sites = round(cell.width / template.SITE_WIDTH)
        print(f"{name:20s} width_um = {cell.width:.2f}  sites = {sites}")

    # Drawn extents and tie bounds
    for band in BANDS:
        print(f"{band.cell:20s} band = {band.bottom:.2f} to {band.top:.2f}  nmos_w_um = {band.width:.2f}"
              f"  activ_right_um = {drawn_right(band):.3f}")
    for key, value in tap_bounds().items():
        print(f"{TAP:20s} {key} = {value:.3f}")


if __name__ == "__main__":
    main()
