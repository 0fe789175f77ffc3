# ------------------------------------------------------------------------------
# __main__.py  Netlists, token decks, end delays and capture of the FIFOs
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

from zolp.fifo.capture import CAPTURE, write_capture
from zolp.fifo.decks import DECKS, block_parasitics, deck
from zolp.fifo.environment import END_DELAYS, write_end_delays
from zolp.fifo.netlist import BLOCK, block, block_verilog, module_name, verilog
from zolp.fifo.stages import ROOT, STYLES, FifoError, fifo, style_of


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zolp.fifo", description="FIFO netlists and token decks")
    parser.add_argument("--out", default="build/fifo", help="folder of the written files")
    parser.add_argument("--style", action="append", help="style, every style when not given")
    parser.add_argument("--end-scale", type=float, default=1.0,
                        help="end delays times this factor, for the study's environment run outside CI")
    parser.add_argument("--netlists", action="store_true", help="write the structural Verilog alone")
    parser.add_argument("--no-wires", dest="wires", action="store_false",
                        help="leave the routed block's wires out of the decks, for a study run outside CI")
    parser.add_argument("--end-delays", action="store_true",
                        help=f"measure the end delays with signoff sim and rewrite {END_DELAYS}")
    parser.add_argument("--capture", action="store_true",
                        help=f"measure the detectors' spacer capture with signoff sim and rewrite {CAPTURE}")
    args = parser.parse_args(argv)
    names = args.style or list(STYLES)
    try:
        if args.end_delays:
            write_end_delays(ROOT / END_DELAYS)
            print(END_DELAYS)
            return 0
        if args.capture:
            write_capture(ROOT / CAPTURE)
            print(CAPTURE)
            return 0
        styles = [style_of(name) for name in names]
        parasitics = None
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{BLOCK}.v").write_text(block_verilog())
        print(f"{BLOCK}.v  {len(block())} instances")
        for style in styles:
            (out / f"{module_name(style)}.v").write_text(verilog(style))
            print(f"{module_name(style)}.v  {len(fifo(style))} instances")
            if style.name in DECKS and not args.netlists:
                if args.wires and parasitics is None:
                    parasitics = block_parasitics()
                (out / f"fifo_{style.name}.sp").write_text(deck(style, scale=args.end_scale, parasitics=parasitics,
                                                                wires=args.wires))
                print(f"fifo_{style.name}.sp")
    except FifoError as error:
        print(f"zolp.fifo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
