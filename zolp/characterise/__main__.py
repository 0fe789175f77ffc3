# ------------------------------------------------------------------------------
# __main__.py  Characterise every cell at every corner into Liberty
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import time

from zolp.characterise import CharacteriseError, corners, ngspice, plan, sweeps


def extract(config, folder, work, jobs):
    """The netlists that sign-off simulates, written by signoff itself."""
    command = ["signoff", "extract", str(config), "--to", str(folder), "--out", str(work / "extract"), "-j", str(jobs)]
    done = subprocess.run(command, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise CharacteriseError(f"signoff extract failed:\n{done.stdout}{done.stderr}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zolp.characterise")
    parser.add_argument("--config",    default="signoff/zolp.toml")
    parser.add_argument("--limits",    default=str(corners.LIMITS))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work",      default="build/characterise")
    parser.add_argument("--lef",       default="lef")
    parser.add_argument("--out",       default="build/lib", help="make views copies it into lib")
    parser.add_argument("--jobs",      type=int, default=len(os.sched_getaffinity(0)), help="workers, default as nproc")
    parser.add_argument("--corners",   nargs="*")
    parser.add_argument("--no-extract", action="store_true", help="use the netlists already in --extracted")
    args = parser.parse_args(argv)
    work, extracted, out = pathlib.Path(args.work), pathlib.Path(args.extracted), pathlib.Path(args.out)
    begun = time.monotonic()

    try:
        # Corners, before the long extraction
        known = {corner.name: corner for corner in corners.read(args.limits)}
        unknown = [name for name in args.corners or () if name not in known]
        if unknown:
            raise ValueError(f"{args.limits} names no corner {' '.join(unknown)}, only {' '.join(known)}")
        chosen = [corner for name, corner in known.items() if not args.corners or name in args.corners]

        # Netlists
        if not args.no_extract:
            extract(args.config, extracted, work, args.jobs)

        # Fresh worker folders
        for folder in work.glob("worker*"):
            shutil.rmtree(folder)
        work_plan = plan.Plan(chosen, extracted, pathlib.Path(args.lef))

        # Runs
        pool = sweeps.Workers(work, args.jobs)
        results = work_plan.run(pool)

        # Side states kept and swept, CPU time of each deck
        work.mkdir(parents=True, exist_ok=True)
        (work / "screen.txt").write_text(work_plan.summary())
        (work / "runs.txt").write_text(ngspice.TALLY.listing())

        # Liberty, written only once every run has been read
        texts = {corner: work_plan.liberty(corner, results) for corner in chosen}
        out.mkdir(parents=True, exist_ok=True)
        for corner, text in texts.items():
            (out / f"{corner.library}.lib").write_text(text)
    except (CharacteriseError, FileNotFoundError, ValueError) as error:
        sys.exit(f"characterise: {error}")

    seconds, tally = time.monotonic() - begun, ngspice.TALLY
    print(f"characterise: {tally.runs} ngspice runs, {work_plan.screened} of them screening, "
          f"{tally.seconds / 60:.1f} core-minutes of ngspice CPU time, on {args.jobs} workers, {seconds / 60:.1f} minutes")
    print(f"characterise: side states kept and swept listed in {work / 'screen.txt'}, CPU time of each deck in {work / 'runs.txt'}")
    for corner in chosen:
        print(f"characterise: wrote {out / (corner.library + '.lib')}")


if __name__ == "__main__":
    main()
