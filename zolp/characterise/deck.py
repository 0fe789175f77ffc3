# ------------------------------------------------------------------------------
# deck.py  ngspice decks of arc sweeps and leakage states
# ------------------------------------------------------------------------------

import dataclasses
import re

from zolp.characterise import corners, grid

# Hold reltol at 1e-5. Against reference runs at 1e-6, the inverter's delays
# then used 0.15 of sign-off's 5 % or 2 ps; reltol 1e-4 with trtol 3 used 0.55.
OPTIONS   = ".option method=gear reltol=1e-5 chgtol=1e-16 seed=1"
MAX_STEPS = 20           # least number of time points across the measured window

# Resolve leakage currents to 1 fA and write less as that floor. A tie cell
# draws far less, and its figure was noise of either sign at every abstol
# tried, 1 pA, 1 fA and 1e-18 A.
LEAKAGE_ABSTOL = 1e-15   # A


def leakage_floor(vdd):
    """Least leakage the runs resolve and write, in W."""
    return vdd * LEAKAGE_ABSTOL


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One arc in one side state at one corner, over the whole grid or some of its points."""

    arc:     object
    state:   int
    corner:  object
    netlist: str
    ports:   tuple
    points:  tuple = None    # (row, column) of the grid, None for all
    screen:  bool  = False

    @property
    def change(self):
        return self.arc.states[self.state]

    @property
    def stem(self):
        stem = f"{self.arc.cell}.{self.corner.name}.{self.arc.related}-{self.arc.pin}.{self.arc.edge}.s{self.state}"
        return stem + ".screen" if self.screen else stem


def ports(netlist, cell):
    """Port order of the extracted subcircuit, continuation lines joined."""
    text = re.sub(r"\n[ \t]*\+", " ", open(netlist).read())
    found = re.search(rf"(?im)^\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", text)
    if not found:
        raise ValueError(f"{netlist} has no .subckt {cell}")
    return tuple(found[1].split())


def node(port):
    return port.lower()


def pwl(start, edges, vdd):
    """PWL points of a source at level start, turned over by (50 % time, slew) edges, in ns."""
    level, points = start, [(0.0, start * vdd)]
    for middle, slew in edges:
        half = grid.ramp(slew) / 2
        if middle - half <= points[-1][0]:
            raise ValueError("edges of one input overlap")
        level = 1 - level
        points += [(middle - half, (1 - level) * vdd), (middle + half, level * vdd)]
    return " ".join(f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in points)


def sources(inputs, change, slew, load, drive, vdd):
    """({source name: PWL}, start of the measured ramp, end of the run), in ns."""
    path, pause = change.path, grid.settle(load, drive)
    start = len(path) * pause
    found = {}
    for at, pin in enumerate(inputs):
        edges = [(step * pause, grid.QUICK_SLEW) for step in range(1, len(path)) if path[step][at] != path[step - 1][at]]
        if pin == change.moved:
            edges.append((start + grid.ramp(slew) / 2, slew))
        found[f"vin_{node(pin)}"] = pwl(path[0][at], edges, vdd)
    return found, start, start + grid.ramp(slew) + pause


def header(title, corner, netlist):
    return "\n".join([title, *corners.model_lines(corner), OPTIONS, f'.include "{netlist}"', ""])


def circuit(cell, ports, inputs, outputs, vdd):
    lines = [f"xdut {' '.join(node(port) for port in ports)} {cell}"]
    lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"vin_{node(pin)} {node(pin)} 0 0" for pin in inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in outputs]
    return lines


def sweep_deck(sweep, model, slews, loads):
    """(deck text, [(slew, load, data file, start, end)])."""
    arc, corner, vdd = sweep.arc, sweep.corner, sweep.corner.vdd
    title = f"* {sweep.stem}: {arc.related} to {arc.pin} {arc.edge}, side state {sweep.state}, {corner.name}"
    lines = [header(title, corner, sweep.netlist), *circuit(arc.cell, sweep.ports, model.inputs, model.outputs, vdd)]
    probes = f"v({node(arc.related)}) v({node(arc.pin)}) i(vvdd) i(vin_{node(arc.related)})"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {probes}"]
    points = []
    for row, column in sweep.points or grid.points(slews, loads):
        slew, load = slews[row], loads[column]
        found, start, end = sources(model.inputs, sweep.change, slew, load, model.drive, vdd)
        data = f"{sweep.stem}.{row}_{column}.txt"
        lines += [f"alter @{name}[pwl] = [ {text} ]" for name, text in found.items()]
        lines += [f"alter cload_{node(pin)} = {load * 1e-12:.6g}" for pin in model.outputs]
        window = end - start
        lines += [f"tran {window / MAX_STEPS * 1e-9 / 10:.6g} {end * 1e-9:.9g} {start * 1e-9:.9g} {window / MAX_STEPS * 1e-9:.6g}",
                  f"wrdata {data} {probes}", "destroy all"]
        points.append((slew, load, data, start, end))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), points


def leakage_deck(cell, model, states, corner, netlist, ports):
    """One instance per reachable state, each with its own sources, solved in one operating point."""
    vdd = corner.vdd
    lines = [header(f"* {cell}.{corner.name}.leakage: {len(states)} states", corner, netlist), f".option gmin=1e-15 abstol={LEAKAGE_ABSTOL:g}"]
    prints = []
    for at, state in enumerate(states):
        levels = model.levels(state[0])
        shown = model.shown(state)
        names = {port: f"s{at}_{node(port)}" for port in ports}
        lines.append(f"xs{at} {' '.join(names[port] for port in ports)} {cell}")
        lines.append(f"vs{at}_vdd {names['VDD']} 0 {vdd}")
        lines.append(f"vs{at}_vss {names['VSS']} 0 0")
        for pin in model.inputs:
            lines.append(f"vs{at}_{node(pin)} {names[pin]} 0 {levels[pin] * vdd}")
        for pin, level in shown.items():
            lines.append(f".nodeset v({names[pin]})={level * vdd}")
        for inner, level in model.inner(state).items():
            lines.append(f".nodeset v(xs{at}.{inner})={level * vdd}")
        sources = [f"vs{at}_vdd", *(f"vs{at}_{node(pin)}" for pin in model.inputs if levels[pin])]
        terms = " ".join(f"- {vdd} * i({source})" for source in sources)
        prints += [f"let leak{at} = 0 {terms}", f"print leak{at}"]
        prints += [f"print v({names[pin]})" for pin in model.outputs]
    lines += [".control", "op", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)
