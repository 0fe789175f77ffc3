# ------------------------------------------------------------------------------
# plan.py  Runs of every cell and corner, gathered into Liberty cells
# ------------------------------------------------------------------------------

import collections
import pathlib
import re

import numpy as np

from zolp.characterise import cells, deck, grid, liberty, sweeps


def area(folder, cell):
    """Width times height of the cell's committed LEF."""
    text = (pathlib.Path(folder) / f"{cell}.lef").read_text()
    found = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not found:
        raise ValueError(f"{folder}/{cell}.lef states no SIZE")
    return float(found[1]) * float(found[2])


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

    def netlist(self, cell):
        path = (self.extracted / f"{cell}.spice").resolve()
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run signoff extract first")
        return path

    def jobs(self):
        """[(key, job, cost)], dearest first, so that long runs start early."""
        found = []
        for corner in self.corners:
            for name, model in self.models.items():
                netlist = self.netlist(name)
                ports, size = deck.ports(netlist, name), len(netlist.read_text().splitlines())
                for arc in self.arcs[name]:
                    for state, change in enumerate(arc.states):
                        found.append((("sweep", corner.name, name, arc.name, state),
                                      deck.Sweep(arc, state, corner, str(netlist), ports), size * len(change.path)))
                found.append((("leakage", corner.name, name), (name, model, self.rests[name], corner, str(netlist), ports), 0))
        return sorted(found, key=lambda item: -item[2])

    def run(self, pool):
        jobs = self.jobs()

        def one(job, folder):
            if isinstance(job, deck.Sweep):
                return sweeps.run_sweep(job, self.models[job.arc.cell], folder)
            return sweeps.run_leakage(job, folder)

        results = pool.map(one, [job for _, job, _ in jobs])
        return {key: result for (key, _, _), result in zip(jobs, results)}

    # --------------------------------------------------------------------------
    # Liberty
    # --------------------------------------------------------------------------

    def cell(self, corner, name, results):
        model, vdd = self.models[name], corner.vdd
        slews, loads = grid.SLEWS, grid.loads(model.drive)
        shape = (len(slews), len(loads))
        outputs = {pin: liberty.Output(pin, (model.functions or {}).get(pin), (model.held or {}).get(pin), [],
                                       loads[-1] if model.inputs else None)
                   for pin in model.outputs}

        # Arcs, each at its slowest side state
        timings, charges = {}, collections.defaultdict(list)
        for arc in self.arcs[name]:
            states = [results["sweep", corner.name, name, arc.name, state] for state in range(len(arc.states))]
            delay, _ = sweeps.worst([table(points, "delay", *shape) for points in states])
            slew, _  = sweeps.worst([table(points, "slew", *shape) for points in states])
            energy   = np.mean([internal(model, change, table(points, "energy", *shape), loads, vdd)
                                for change, points in zip(arc.states, states)], axis=0)
            timing = timings.get((arc.pin, arc.related))
            if timing is None:
                timing = timings[arc.pin, arc.related] = liberty.Timing(arc.related, arc.sense, {}, {}, {})
                outputs[arc.pin].timing.append(timing)
            timing.delay[arc.edge]  = liberty.Table(slews, loads, delay)
            timing.slew[arc.edge]   = liberty.Table(slews, loads, slew)
            timing.energy[arc.edge] = liberty.Table(slews, loads, energy)
            charges[arc.related] += [abs(points[0, 0].charge) for points in states]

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
                   "NLDM from ngspice on the netlists of signoff extract")
        return liberty.library_text(corner, found, comment)
