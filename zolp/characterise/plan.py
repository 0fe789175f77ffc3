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
        self.kept, self.twins, self.screened, self.rested = {}, {}, 0, {}

    def netlist(self, cell):
        path = (self.extracted / f"{cell}.spice").resolve()
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run signoff extract first")
        return path

    def subcircuit(self, name):
        """(netlist, port order, line count) of a cell."""
        netlist = self.netlist(name)
        return netlist, deck.ports(netlist, name), len(netlist.read_text().splitlines())

    def walks(self):
        """[(key, job, cost)] of the rest runs, one per cell and corner."""
        found = []
        for corner in self.corners:
            for name, model in self.models.items():
                netlist, ports, size = self.subcircuit(name)
                paths, _ = cells.explore(model)
                before = {change.before for arc in self.arcs[name] for change in arc.states}
                states = tuple((state, paths[state]) for state in sorted(before))
                if states:
                    found.append((("rest", corner.name, name), deck.Rest(name, corner, str(netlist), ports, states),
                                  size * sum(len(path) for _, path in states)))
        return dearest(found)

    def screens(self):
        """[(key, job, cost)] of the screening runs, a run per arc with several side states."""
        found = []
        for corner in self.corners:
            for name, model in self.models.items():
                netlist, ports, size = self.subcircuit(name)
                at = tuple(screen.points(grid.SLEWS, grid.loads(model.drive)))
                for arc in self.arcs[name]:
                    if len(arc.states) < 2:
                        continue
                    states = tuple((state, at) for state in range(len(arc.states)))
                    found.append((("screen", corner.name, name, arc.name),
                                  deck.Sweep(arc, corner, str(netlist), ports, states, True),
                                  size * len(states) * len(at)))
        return dearest(found)

    def jobs(self, screened):
        """[(key, job, cost)] of the sweeps, a run per arc over its kept side states, and of the leakage runs."""
        found = []
        for corner in self.corners:
            for name, model in self.models.items():
                netlist, ports, size = self.subcircuit(name)
                every = grid.points(grid.SLEWS, grid.loads(model.drive))
                at    = screen.points(grid.SLEWS, grid.loads(model.drive))
                for arc in self.arcs[name]:
                    keys = [("screen", corner.name, name, arc.name, state) for state in range(len(arc.states))]
                    if len(arc.states) < 2:
                        chosen, groups = [0], [(0,)]
                    else:
                        screens = [screened[key] for key in keys]
                        chosen = screen.kept(screens, at)
                        groups = screen.twins(screens, at, chosen)
                    self.kept[corner.name, name, arc.name] = tuple(chosen)
                    self.twins[corner.name, name, arc.name] = tuple(groups)

                    # The first of each group of twins alone, without the points it was screened at
                    states = tuple((group[0], tuple(point for point in every if point not in screened.get(keys[group[0]], {})))
                                   for group in groups)
                    found.append((("sweep", corner.name, name, arc.name),
                                  deck.Sweep(arc, corner, str(netlist), ports, states),
                                  size * sum(len(points) for _, points in states)))
                found.append((("leakage", corner.name, name), (name, model, self.rests[name], corner, str(netlist), ports),
                              size * len(self.rests[name])))
        return dearest(found)

    def one(self, job, folder):
        if isinstance(job, deck.Rest):
            return sweeps.run_rest(job, self.models[job.cell], folder)
        if isinstance(job, deck.Sweep):
            return sweeps.run_sweep(job, self.models[job.arc.cell], self.rested[job.corner.name, job.arc.cell], folder)
        return sweeps.run_leakage(job, folder)

    def run(self, pool):
        """Walk to every rest state, screen the side states from there, then sweep the kept ones.
        No phase starts before the last one is read. A twin takes the points of its group's first
        state where it was not screened itself."""
        results = {}
        walks = self.walks()
        for (key, _, _), found in zip(walks, pool.map(self.one, [job for _, job, _ in walks])):
            self.rested[key[1:]] = found

        # Screens, a result per side state
        screens = self.screens()
        for (key, _, _), found in zip(screens, pool.map(self.one, [job for _, job, _ in screens])):
            for state, points in found.items():
                results[(*key, state)] = points
        self.screened = len(screens)

        # Sweeps, each state joined to its screening points
        jobs = self.jobs(results)
        for (key, _, _), found in zip(jobs, pool.map(self.one, [job for _, job, _ in jobs])):
            if key[0] == "leakage":
                results[key] = found
                continue
            for group in self.twins[key[1:]]:
                for state in group:
                    results[("sweep", *key[1:], state)] = {**found[group[0]], **results.get(("screen", *key[1:], state), {})}
        return results

    def summary(self):
        """A line per screened arc: the side states kept, each group of twins in brackets, its first one swept."""
        lines = []
        for (corner, name, arc), chosen in self.kept.items():
            total = len(next(item for item in self.arcs[name] if item.name == arc).states)
            if total > 1:
                groups = self.twins[corner, name, arc]
                states = " ".join(f"s{group[0]}" if len(group) == 1 else "[" + " ".join(f"s{state}" for state in group) + "]"
                                  for group in groups)
                lines.append(f"{corner:4} {name:14} {arc:13} kept {len(chosen):2} of {total:2}, swept {len(groups):2}: {states}")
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
