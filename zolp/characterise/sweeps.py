# ------------------------------------------------------------------------------
# sweeps.py  Rest, arc and leakage runs spread over workers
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
        return function(job, self.folder())


def write(folder, stem, text):
    path = pathlib.Path(folder) / f"{stem}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_rest(rest, model, folder):
    """{state: node voltages} at the end of each state's walk from power-up."""
    text, names = deck.rest_deck(rest, model)
    path = write(folder, rest.stem, text)
    log = ngspice.run(path, folder)
    vdd, found = rest.corner.vdd, {}
    for at, (state, _) in enumerate(rest.states):
        volts = ngspice.values(log, names[state], path.name)
        found[state] = tuple(volts[name] for name in names[state])

        # Each walk must have ended in its state; the outputs are the last nodes
        levels = dict(zip(model.outputs, found[state][-len(model.outputs):]))
        for pin, level in model.shown(state).items():
            if abs(levels[pin] - level * vdd) > 0.1 * vdd:
                raise CharacteriseError(f"{path.name}: walk {at} ended with {pin} at {levels[pin]:.3f} V, not {level * vdd:g} V")
    return found


def run_sweep(sweep, model, rests, folder, slews=grid.SLEWS, loads=None):
    """{side state: {(row, column): measure.Point}} of one arc's deck."""
    loads = loads or grid.loads(model.drive)
    text, points = deck.sweep_deck(sweep, model, rests, slews, loads)
    path = write(folder, sweep.stem, text)
    ngspice.run(path, folder)
    return read_sweep(sweep, model, path, points, slews, loads)


def read_sweep(sweep, model, path, points, slews, loads):
    """Every point of the deck read before any is returned, so that a deck cut off halfway yields nothing."""
    arc = sweep.arc
    probes = {"in": f"v({deck.node(arc.related)})", "out": f"v({deck.node(arc.pin)})",
              "ivdd": "i(vvdd)", "iin": f"i(vin_{deck.node(arc.related)})"}
    found = {state: {} for state, _ in sweep.states}
    for state, slew, load, data, start, end in points:
        change = arc.states[state]
        rising_input = change.after[0][model.inputs.index(change.moved)] == 1
        wave = ngspice.wave(path.parent / data, probes, path.name)
        if wave["time"][-1] < end * (1 - 1e-6):
            raise CharacteriseError(f"{path.name}: {data} ends {end - wave['time'][-1]:.3g} ns short of {end:.4g} ns")
        try:
            point = measure.point(wave, sweep.corner.vdd, start, rising_input, arc.edge == "rise")
        except ValueError as error:
            raise CharacteriseError(f"{path.name}: s{state} at slew {slew:g} ns and load {load:g} pF {error}") from None
        found[state][slews.index(slew), loads.index(load)] = point
    for *_, data, _, _ in points:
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
    path = write(folder, f"{cell}.{corner.name}.leakage", text)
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
