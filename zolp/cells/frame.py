# ------------------------------------------------------------------------------
# frame.py  Rails, wells, implants and oxide of a row cell
# ------------------------------------------------------------------------------

import dataclasses

from zolp import layers, template
from zolp.canvas import Canvas


@dataclasses.dataclass
class Cell:
    """A drawn cell and what its LEF needs."""
    canvas: Canvas
    width: float
    kind: str                  # LEF class: CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH, CORE TIELOW
    ports: dict                # port name: direction
    devices: list              # (kind, net of gate, width, length) of each transistor


def frame(layout, name, sites):
    """A row cell of the given number of sites, with its rails labelled."""
    canvas = Canvas(layout, name)
    width = round(sites * template.SITE_WIDTH, 3)
    height = template.ROW_HEIGHT
    half = template.RAIL_WIDTH / 2

    # Boundary
    canvas.rect(layers.PRBOUNDARY, 0, 0, width, height)

    # Rails
    canvas.pin("VSS", 0, -half, width, half)
    canvas.pin("VDD", 0, height - half, width, height + half)

    # Wells, implant and oxide
    canvas.rect(layers.NWELL, -template.NWELL_BESIDE, template.NWELL_BOTTOM,
                width + template.NWELL_BESIDE, height + template.NWELL_ABOVE)
    canvas.rect(layers.PSD, 0, template.PSD_BOTTOM, width, template.PSD_TOP)
    canvas.rect(layers.THICKGATEOX, 0, -template.TGO_BELOW, width, height + template.TGO_ABOVE)
    return canvas, width
