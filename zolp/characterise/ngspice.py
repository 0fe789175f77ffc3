# ------------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs and the files they write
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import threading

import numpy as np

from zolp.characterise import CharacteriseError, corners

# Lines of a log that void a run
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                    r"no such command|unable to open|could not find|undefined|gmin stepping failed|"
                    r"source stepping failed|is not a valid", re.I | re.M)


class Tally:
    """CPU time of each ngspice process, user and system, by deck."""

    def __init__(self):
        self.decks, self.runs, self.lock = {}, 0, threading.Lock()

    def add(self, deck, usage):
        with self.lock:
            self.runs += 1
            self.decks[deck] = self.decks.get(deck, 0.0) + usage.ru_utime + usage.ru_stime

    @property
    def seconds(self):
        return sum(self.decks.values())

    def listing(self):
        """A line per deck, dearest first."""
        ranked = sorted(self.decks.items(), key=lambda item: (-item[1], item[0]))
        return "".join(f"{seconds:8.1f} s  {deck}\n" for deck, seconds in ranked)


# Every run of this process
TALLY = Tally()


def run(deck, folder):
    """Run a deck in its worker's folder and return what it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(corners.spiceinit())
    log, messages = deck.with_suffix(".log"), deck.with_suffix(".err")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    # Messages apart, so that none lands inside a printed number. The child
    # is reaped here, with its own resource usage, not by Popen.
    with open(log, "w") as out, open(messages, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    TALLY.add(deck.name, usage)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise CharacteriseError(f"{deck.name}: ngspice exited with {process.returncode}; see {log}")
    for line in (text + "\n" + messages.read_text(errors="replace")).split("\n"):
        if ERRORS.search(line):
            raise CharacteriseError(f"{deck.name}: ngspice said '{line.strip()[:160]}'; see {log}")
    return text


def wave(path, names, deck):
    """Columns of a wrdata file by name, time in ns and currents in mA."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CharacteriseError(f"{deck}: ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    wanted = ["time", *names.values()]
    if header != wanted:
        raise CharacteriseError(f"{deck}: {path.name} has columns {' '.join(header)}, not {' '.join(wanted)}")
    words = [line.split() for line in lines[1:] if line.strip()]
    if len(words) < 3 or any(len(row) != len(wanted) for row in words):
        raise CharacteriseError(f"{deck}: {path.name} is cut off or has ragged lines")
    try:
        rows = np.array([[float(word) for word in row] for row in words])
    except ValueError:
        raise CharacteriseError(f"{deck}: {path.name} holds a line that is not numbers") from None
    if not np.isfinite(rows).all():
        raise CharacteriseError(f"{deck}: {path.name} holds a value that is not finite")
    steps = np.diff(rows[:, 0])
    if (steps < 0).any():
        raise CharacteriseError(f"{deck}: the time in {path.name} goes back")

    # Repeated time points at breakpoints, the last one kept
    rows = rows[np.append(steps > 0, True)]
    found = {"time": rows[:, 0] * 1e9}
    for at, (key, probe) in enumerate(names.items(), 1):
        found[key] = rows[:, at] * (1e3 if probe.startswith("i(") else 1)
    return found


def values(text, names, deck):
    """Printed 'name = number' values of a log, each exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise CharacteriseError(f"{deck}: the log prints {name} {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise CharacteriseError(f"{deck}: {name} = {matches[0]} is not a number") from None
        if not np.isfinite(found[name]):
            raise CharacteriseError(f"{deck}: {name} is not finite")
    return found
