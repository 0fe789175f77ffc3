# ------------------------------------------------------------------------------
# sweeps.py  Arc sweeps and leakage runs spread over workers
# ------------------------------------------------------------------------------

import concurrent.futures
import itertools
import pathlib
import threading

import numpy as np

from zolp.characterise import CharacteriseError, deck, grid, measure, ngspice


class Workers:
    """A thread per worker, each running its ngspice processes in its own folder."""

    def __init__(self, root, count):
        self.root, self.count = pathlib.Path(root), count
        self.local, self.numbers, self.lock = threading.local(), itertools.count(), threading.Lock()
        self.runs = 0

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = self.root / f"worker{next(self.numbers)}"
            self.local.folder.mkdir(parents=True, exist_ok=True)
        return self.local.folder

    def map(self, function, jobs):
        """Results in the order of jobs. The first failure cancels every job not yet started."""
        with concurrent.futures.ThreadPoolExecutor(self.count) as pool:
            futures = [pool.submit(self._one, function, job) for job in jobs]
            _, waiting = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
            for future in waiting:
                future.cancel()
        failed = [future.exception() for future in futures if not future.cancelled() and future.exception()]
        if failed:
            raise failed[0]
        return [future.result() for future in futures]

    def _one(self, function, job):
        with self.lock:
            self.runs += 1
        return function(job, self.folder())


def run_sweep(sweep, model, folder, slews=grid.SLEWS, loads=None):
    """{(row, column): measure.Point} of one arc sweep."""
    loads = loads or grid.loads(model.drive)
    text, points = deck.sweep_deck(sweep, model, slews, loads)
    path = pathlib.Path(folder) / f"{sweep.stem}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    ngspice.run(path, folder)
    return read_sweep(sweep, model, path, points, slews, loads)


def read_sweep(sweep, model, path, points, slews, loads):
    arc, change = sweep.arc, sweep.change
    rising_input = change.after[0][model.inputs.index(change.moved)] == 1
    probes = {"in": f"v({deck.node(arc.related)})", "out": f"v({deck.node(arc.pin)})",
              "ivdd": "i(vvdd)", "iin": f"i(vin_{deck.node(arc.related)})"}
    found = {}
    for slew, load, data, start, end in points:
        wave = ngspice.wave(path.parent / data, probes, path.name)
        if wave["time"][-1] < end * (1 - 1e-6):
            raise CharacteriseError(f"{path.name}: {data} ends {end - wave['time'][-1]:.3g} ns short of {end:.4g} ns")
        try:
            point = measure.point(wave, sweep.corner.vdd, start, rising_input, arc.edge == "rise")
        except ValueError as error:
            raise CharacteriseError(f"{path.name}: at slew {slew:g} ns and load {load:g} pF {error}") from None
        found[slews.index(slew), loads.index(load)] = point
        (path.parent / data).unlink()
    return found


def worst(tables):
    """Largest value at each grid point over the side states, and which state gave it."""
    stack = np.array([np.asarray(table, float) for table in tables])
    if not len(stack):
        raise ValueError("no side state to choose from")
    return stack.max(axis=0), stack.argmax(axis=0)


def run_leakage(job, folder):
    """{state index: watts} of one cell at one corner, all states in one operating point."""
    cell, model, states, corner, netlist, ports = job
    text = deck.leakage_deck(cell, model, states, corner, netlist, ports)
    path = pathlib.Path(folder) / f"{cell}.{corner.name}.leakage.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    log = ngspice.run(path, folder)
    names = [f"leak{at}" for at in range(len(states))]
    watts = ngspice.values(log, names, path.name)

    # Each state must have held its outputs
    for at, state in enumerate(states):
        levels = ngspice.values(log, [f"v(s{at}_{deck.node(pin)})" for pin in model.outputs], path.name)
        for pin, level in model.shown(state).items():
            volts = levels[f"v(s{at}_{deck.node(pin)})"]
            if abs(volts - level * corner.vdd) > 0.1 * corner.vdd:
                raise CharacteriseError(f"{path.name}: state {at} settled with {pin} at {volts:.3f} V")
    return {at: floored(watts[f"leak{at}"], corner.vdd, f"{path.name}: state {at}") for at in range(len(states))}


def floored(watts, vdd, where):
    """Leakage in W, raised to the runs' resolution. A figure more negative
    than minus that floor is no measurement and stops the run."""
    floor = deck.leakage_floor(vdd)
    if watts < -floor:
        raise CharacteriseError(f"{where} leaks {watts:.3g} W, below minus the resolution of {floor:.3g} W")
    return max(watts, floor)
