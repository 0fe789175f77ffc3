# ------------------------------------------------------------------------------
# __main__.py  Draw every cell and write its GDS and LEF
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

from zolp import lef
from zolp.cells import CELLS


def draw(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = CELLS[name](layout)
    cell.canvas.merge()
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zolp")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    gds, lefs = pathlib.Path(args.gds), pathlib.Path(args.lef)
    gds.mkdir(parents=True, exist_ok=True)
    lefs.mkdir(parents=True, exist_ok=True)

    # Cells
    for name in args.cells or CELLS:
        if name not in CELLS:
            sys.exit(f"zolp: no cell named {name}")
        layout, cell = draw(name)
        layout.write(str(gds / f"{name}.gds"))
        (lefs / f"{name}.lef").write_text(lef.cell_lef(cell))
        print(f"{name:14s} {cell.width:6.2f} x 5.04 um")

    # Site
    (lefs / "zolp_site.lef").write_text(lef.site_lef())


if __name__ == "__main__":
    main()
