# ------------------------------------------------------------------------------
# row.py  Tap and fill cells of the row template
# ------------------------------------------------------------------------------

from zolp import layers, rules, template
from zolp.cells.frame import Cell, frame

TAP_SITES = 3


# Tap
def tap(layout):
    """P+ tie under VSS and N+ tie under VDD, contacts on a site centre."""
    canvas, width = frame(layout, "zolp_tap", TAP_SITES)
    centre = width / 2
    half = rules.CNT_A / 2
    left, right = template.TIE_INSET, width - template.TIE_INSET

    # Substrate tie under VSS, its implant edge to edge so that taps of
    # neighbouring rows on the site grid merge or stand 0.48 apart (pSD.b)
    canvas.rect(layers.ACTIV, left, -template.TIE_HALF, right, template.TIE_HALF)
    canvas.rect(layers.PSD, 0, -template.TIE_PSD_HALF, width, template.TIE_PSD_HALF)
    canvas.rect(layers.CONT, centre - half, -half, centre + half, half)

    # NWell tie under VDD
    top = template.ROW_HEIGHT
    canvas.rect(layers.ACTIV, left, top - template.TIE_HALF, right, top + template.TIE_HALF)
    canvas.rect(layers.CONT, centre - half, top - half, centre + half, top + half)
    return Cell(canvas, width, "CORE WELLTAP", {"VDD": "INOUT", "VSS": "INOUT"}, [])


# Fill
def fill(layout, sites):
    """Rails, wells and oxide only."""
    canvas, width = frame(layout, f"zolp_fill_{sites}", sites)
    return Cell(canvas, width, "CORE SPACER", {"VDD": "INOUT", "VSS": "INOUT"}, [])
