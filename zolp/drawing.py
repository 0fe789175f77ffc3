# ------------------------------------------------------------------------------
# drawing.py  Draw cells and write their GDS and LEF
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

from zolp import lef

DBU = 0.001


def draw(drawer):
    """A fresh layout with one cell drawn by drawer, its layers merged."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = drawer(layout)
    cell.canvas.merge()
    return layout, cell


def arguments(prog, gds, lefs, argv=None):
    """Output folders and the cells to draw, all when none is named."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--gds", default=gds)
    parser.add_argument("--lef", default=lefs)
    parser.add_argument("cells", nargs="*")
    return parser.parse_args(argv)


def write(drawers, args):
    """Draw the chosen cells and write each one's GDS and LEF, and the site's LEF."""
    unknown = [name for name in args.cells if name not in drawers]
    if unknown:
        sys.exit(f"{', '.join(unknown)}: no such cell")
    gds, lefs = pathlib.Path(args.gds), pathlib.Path(args.lef)
    gds.mkdir(parents=True, exist_ok=True)
    lefs.mkdir(parents=True, exist_ok=True)

    # Cells
    drawn = []
    for name in args.cells or list(drawers):
        layout, cell = draw(drawers[name])
        layout.write(str(gds / f"{name}.gds"))
        (lefs / f"{name}.lef").write_text(lef.cell_lef(cell))
        drawn.append((name, cell))

    # Site
    (lefs / "zolp_site.lef").write_text(lef.site_lef())
    return drawn
