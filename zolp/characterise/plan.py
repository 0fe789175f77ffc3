# ------------------------------------------------------------------------------
# plan.py  Runs of every cell and corner, gathered into Liberty cells
# ------------------------------------------------------------------------------

import collections
import pathlib

import numpy as np

from zolp import lef
from zolp.characterise import cells, deck, grid, liberty, screen, sweeps


def area(folder, cell):
    """Width times height of the cell's committed LEF."""
    width, height = lef.size(pathlib.Path(folder) / f"{cell}.lef")
    return width * height


def dearest(jobs):
    """Dearest first, so that long runs start early; ties keep their order."""
    return sorted(jobs, key=lambda item: -item[2])


def first(results, key):
    """The first grid point of a side state, from its sweep or else its screen."""
    found = results.get(key) or results.get(("screen", *key[1:]))
    if found is None or (0, 0) not in found:
        raise ValueError(f"no run of {' '.join(map(str, key[1:]))} at the first grid point")
    return found[0, 0]


def when(model, vector):
    return " & ".join(pin if level else f"!{pin}" for pin, level in zip(model.inputs, vector)) or "1"


def table(points, field, rows, columns):
    return np.array([[getattr(points[row, column], field) for column in range(columns)] for row in range(rows)])


def internal(model, change, energy, loads, vdd):
    """Energy of one output edge less the load's C V^2 on rising outputs, shared by the outputs that switch."""
    before, after = model.shown(change.before), model.shown(change.after)
    rising    = sum(after[pin] > before[pin] for pin in model.outputs)
    switching = sum(after[pin] != before[pin] for pin in model.outputs)
    return (energy - rising * np.asarray(loads)[None, :] * vdd ** 2) / switching


class Plan:
    def __init__(self, corners, extracted, lef, models=cells.MODELS, physical=cells.PHYSICAL):
        self.corners, self.extracted, self.lef = corners, pathlib.Path(extracted), pathlib.Path(lef)
        self.models, self.physical = models, physical
        self.arcs  = {name: cells.arcs(model) for name, model in models.items()}
        self.rests = {name: cells.rests(model) for name, model in models.items()}
        self.kept, self.screened = {}, 0

    def netlist(self, cell):
        path = (self.extracted / f"{cell}.spice").resolve()
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run signoff extract first")
        return path

    def subcircuit(self, name):
        """(netlist, port order, line count) of a cell."""
        netlist = self.netlist(name)
        return netlist, deck.ports(netlist, name), len(netlist.read_text().splitlines())

    def screens(self):
        """[(key, job, cost)] of the screening runs, a run per side state of each arc with several."""
        found = []
        for corner in self.corners:
            for name, model in self.models.items():
                netlist, ports, size = self.subcircuit(name)
                at = tuple(screen.points(grid.SLEWS, grid.loads(model.drive)))
                for arc in self.arcs[name]:
                    if len(arc.states) < 2:
                        continue
                    for state, change in enumerate(arc.states):
                        found.append((("screen", corner.name, name, arc.name, state),
                                      deck.Sweep(arc, state, corner, str(netlist), ports, at, True),
                                      size * len(change.path) * len(at)))
        return dearest(found)

    def jobs(self, screened):
        """[(key, job, cost)] of the sweeps of the kept side states, and of the leakage runs."""
        found = []
        for corner in self.corners:
            for name, model in self.models.items():
                netlist, ports, size = self.subcircuit(name)
                every = grid.points(grid.SLEWS, grid.loads(model.drive))
                at    = screen.points(grid.SLEWS, grid.loads(model.drive))
                for arc in self.arcs[name]:
                    keys = [("screen", corner.name, name, arc.name, state) for state in range(len(arc.states))]
                    if len(arc.states) < 2:
                        chosen = [0]
                    else:
                        chosen = screen.kept([screened[key] for key in keys], at)
                    self.kept[corner.name, name, arc.name] = tuple(chosen)

                    # The points a state was screened at are not run again
                    for state in chosen:
                        rest = tuple(point for point in every if point not in screened.get(keys[state], {}))
                        found.append((("sweep", corner.name, name, arc.name, state),
                                      deck.Sweep(arc, state, corner, str(netlist), ports, rest),
                                      size * len(arc.states[state].path) * len(rest)))
                found.append((("leakage", corner.name, name), (name, model, self.rests[name], corner, str(netlist), ports), 0))
        return dearest(found)

    def one(self, job, folder):
        if isinstance(job, deck.Sweep):
            return sweeps.run_sweep(job, self.models[job.arc.cell], folder)
        return sweeps.run_leakage(job, folder)

    def run(self, pool):
        """Screen every side state, then sweep the kept ones; no sweep starts before the screen is read."""
        screens = self.screens()
        results = dict(zip([key for key, _, _ in screens], pool.map(self.one, [job for _, job, _ in screens])))
        self.screened = len(screens)

        # Sweeps, each joined to its state's screening points
        jobs = self.jobs(results)
        for (key, _, _), found in zip(jobs, pool.map(self.one, [job for _, job, _ in jobs])):
            results[key] = {**results.get(("screen", *key[1:]), {}), **found} if key[0] == "sweep" else found
        return results

    def summary(self):
        """A line per screened arc: the side states swept over the whole grid."""
        lines = []
        for (corner, name, arc), chosen in self.kept.items():
            total = len(next(item for item in self.arcs[name] if item.name == arc).states)
            if total > 1:
                states = " ".join(f"s{state}" for state in chosen)
                lines.append(f"{corner:4} {name:14} {arc:12} swept {len(chosen):2} of {total:2}: {states}")
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Liberty
    # --------------------------------------------------------------------------

    def cell(self, corner, name, results):
        model, vdd = self.models[name], corner.vdd
        slews, loads = grid.SLEWS, grid.loads(model.drive)
        shape = (len(slews), len(loads))
        outputs = {pin: liberty.Output(pin, (model.functions or {}).get(pin), (model.held or {}).get(pin), [],
                                       loads[-1] if model.inputs else None, (model.states or {}).get(pin))
                   for pin in model.outputs}

        # Arcs, each at its slowest side state
        timings, charges = {}, collections.defaultdict(list)
        for arc in self.arcs[name]:
            keys   = [("sweep", corner.name, name, arc.name, state) for state in range(len(arc.states))]
            swept  = [state for state, key in enumerate(keys) if key in results]
            states = [results[keys[state]] for state in swept]
            delay, _ = sweeps.worst([table(points, "delay", *shape) for points in states])
            slew, _  = sweeps.worst([table(points, "slew", *shape) for points in states])
            energy   = np.mean([internal(model, arc.states[state], table(points, "energy", *shape), loads, vdd)
                                for state, points in zip(swept, states)], axis=0)
            timing = timings.get((arc.pin, arc.related))
            if timing is None:
                timing = timings[arc.pin, arc.related] = liberty.Timing(arc.related, arc.sense, {}, {}, {})
                outputs[arc.pin].timing.append(timing)
            timing.delay[arc.edge]  = liberty.Table(slews, loads, delay)
            timing.slew[arc.edge]   = liberty.Table(slews, loads, slew)
            timing.energy[arc.edge] = liberty.Table(slews, loads, energy)

            # Input charge of every side state at the first point, which the screen holds too
            charges[arc.related] += [abs(first(results, key).charge) for key in keys]

        # Pins and leakage
        inputs = {pin: float(np.mean(charges[pin])) / vdd for pin in model.inputs}
        watts = results["leakage", corner.name, name]
        grouped = collections.defaultdict(list)
        for at, state in enumerate(self.rests[name]):
            grouped[when(model, state[0])].append(watts[at] * 1e12)
        leakage = {condition: float(np.mean(values)) for condition, values in grouped.items()}
        return liberty.Cell(name, area(self.lef, name), inputs, list(outputs.values()), model.tables, leakage)

    def liberty(self, corner, results):
        found = [liberty.Cell(name, area(self.lef, name)) for name in self.physical]
        found += [self.cell(corner, name, results) for name in self.models]
        comment = (f"zolp thick-oxide cells at {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C), "
                   "NLDM from ngspice on the netlists of signoff extract, leakage resolved to "
                   f"{deck.leakage_floor(corner.vdd) * 1e12:.4g} pW and never written below it")
        return liberty.library_text(corner, found, comment)
