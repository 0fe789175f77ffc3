# ------------------------------------------------------------------------------
# run.py  T_EVAL of the band trial cells at each corner
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import shutil
import string
import subprocess
import sys
import tomllib

HERE     = pathlib.Path(__file__).resolve().parent
KIT      = "ihp-sg13g2"
TRIALS   = {"railtie": "zolp_trial_railtie", "welltie": "zolp_trial_welltie"}
MEASURES = ["t_eval_ps"]
LINE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER   = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class BenchError(RuntimeError):
    """A run that gave no usable figure."""


# Output parsing
def parse(text, names=MEASURES):
    """Figures that ngspice printed as 'name = number', once for each name."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise BenchError(f"{name} = {value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value!r} is not finite")
        if name in found:
            raise BenchError(f"{name} printed twice ({found[name]} and {number})")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"measure {', '.join(missing)} missing from the output")
    return found


# Corners
def corners(config):
    """Corner name to (model section, vdd, temp) from the trial configuration."""
    with open(config, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise BenchError(f"{config} has no [[corner]]")
    return {entry["name"]: (f"mos_{entry['process']}", entry["vdd"], entry["temp"]) for entry in entries}


# Deck
def write_deck(folder, cell, corner, section, vdd, temp, netlist, pdk_root):
    models = pathlib.Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    template = string.Template((HERE / "t_eval.sp").read_text())
    deck = template.substitute(cell=cell, corner=corner, section=section, vdd=vdd, half=vdd / 2, temp=temp,
                               netlist=pathlib.Path(netlist).resolve(),
                               models=models / "models" / "cornerMOShv.lib")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    path = folder / "t_eval.sp"
    path.write_text(deck)
    return path


def simulate(deck):
    """Run ngspice on one thread beside the deck; return its figures."""
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (deck.parent / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}")
    try:
        figures = parse(output)
    except BenchError as error:
        raise BenchError(f"{deck}: {error}") from None
    if figures["t_eval_ps"] <= 0:
        raise BenchError(f"{deck}: Z rose before B1 (t_eval_ps = {figures['t_eval_ps']})")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("--config", default=str(HERE / "trial.toml"))
    parser.add_argument("--netlists", default="build/band_trial/extracted")
    parser.add_argument("--out", default="build/band_trial/sim")
    parser.add_argument("--corner", action="append", help="default: every corner of the configuration")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("run.py: PDK_ROOT is not set")
    try:
        table = corners(args.config)
        chosen = args.corner or list(table)
        for name, cell in TRIALS.items():
            netlist = pathlib.Path(args.netlists) / f"{cell}.spice"
            if not netlist.is_file():
                raise BenchError(f"{netlist} is missing; run signoff extract first")
            for corner in chosen:
                if corner not in table:
                    raise BenchError(f"corner {corner} is not in {args.config}")
                section, vdd, temp = table[corner]
                deck = write_deck(pathlib.Path(args.out) / f"{name}_{corner}", cell, corner, section, vdd, temp,
                                  netlist, pdk_root)
                figures = simulate(deck)
                print(f"t_eval_{name}_{corner}_ps = {figures['t_eval_ps']:.1f}", flush=True)
    except BenchError as error:
        sys.exit(f"run.py: {error}")


if __name__ == "__main__":
    main()
