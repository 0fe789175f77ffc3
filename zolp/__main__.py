# ------------------------------------------------------------------------------
# __main__.py  Draw every cell and write its GDS and LEF
# ------------------------------------------------------------------------------

from zolp import drawing
from zolp.cells import CELLS


def main(argv=None):
    args = drawing.arguments("zolp", "build/gds", "build/lef", argv)
    for name, cell in drawing.write(CELLS, args):
        print(f"{name:14s} {cell.width:6.2f} x 5.04 um")


if __name__ == "__main__":
    main()
