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

# Restart every point of a side state from the node voltages its walk from
# power-up ends with, instead of walking there again before each point. The
# six-step walk of zolp_dand2la_1 took two thirds of a point's CPU time.
# Against lib/ of 33d69e8, which walked before every point, the restart moved
# the delays and slews of every cell at both corners by at most 0.042 of
# sign-off's 5 % or 2 ps.
LEAD      = 0.1          # ns from the restart to the measured ramp

# Resolve leakage currents to 1 fA and write less as that floor. A tie cell
# draws far less, and its figure was noise of either sign at every abstol
# tried, 1 pA, 1 fA and 1e-18 A.
LEAKAGE_ABSTOL = 1e-15   # A


def leakage_floor(vdd):
    """Least leakage the runs resolve and write, in W."""
    return vdd * LEAKAGE_ABSTOL


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One arc at one corner, each of its chosen side states over the whole grid or some of its points."""

    arc:     object
    corner:  object
    netlist: str
    ports:   tuple
    states:  tuple           # (side state, (row, column) points or None for all)
    screen:  bool = False

    @property
    def stem(self):
        stem = f"{self.arc.cell}.{self.corner.name}.{self.arc.related}-{self.arc.pin}.{self.arc.edge}"
        return stem + ".screen" if self.screen else stem


@dataclasses.dataclass(frozen=True)
class Rest:
    """The reachable states of one cell at one corner, each walked to from power-up."""

    cell:    str
    corner:  object
    netlist: str
    ports:   tuple
    states:  tuple           # (state, input vectors from power-up)

    @property
    def stem(self):
        return f"{self.cell}.{self.corner.name}.rest"


def ports(netlist, cell):
    """Port order of the extracted subcircuit, continuation lines joined."""
    text = re.sub(r"\n[ \t]*\+", " ", open(netlist).read())
    found = re.search(rf"(?im)^\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", text)
    if not found:
        raise ValueError(f"{netlist} has no .subckt {cell}")
    return tuple(found[1].split())


# Terminals of each element kind an extracted netlist holds
TERMINALS = {"c": 2, "r": 2, "d": 2, "m": 4}


def inner(netlist, cell):
    """Nets of the subcircuit that are not its ports, in the order they first appear."""
    text = re.sub(r"\n[ \t]*\+", " ", open(netlist).read())
    body = re.search(rf"(?ims)^\.subckt[ \t]+{re.escape(cell)}[ \t]+[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise ValueError(f"{netlist} has no .subckt {cell} closed by .ends")
    known, found = {port.lower() for port in ports(netlist, cell)} | {"0"}, []
    for line in body[1].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()

        # A subcircuit call ends its nets with the subcircuit name, before any parameter
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nets = plain[:-1]
        elif kind in TERMINALS:
            nets = words[1:1 + TERMINALS[kind]]
        else:
            raise ValueError(f"{netlist}: {cell} holds '{line.strip()[:60]}', an element the restart cannot read")
        for net in nets:
            if net.lower() not in known:
                known.add(net.lower())
                found.append(net)
    return tuple(found)


def node(port):
    return port.lower()


def restarted(netlist, cell, outputs):
    """Nodes a sweep restarts from a rest state: the inner nets and the outputs."""
    return [f"xdut.{node(net)}" for net in inner(netlist, cell)] + [node(pin) for pin in outputs]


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


def walk(inputs, path, pause, vdd):
    """({source name: PWL}, end of the run) of a walk through path, one vector per pause, in ns."""
    found = {}
    for at, pin in enumerate(inputs):
        edges = [(step * pause, grid.QUICK_SLEW) for step in range(1, len(path)) if path[step][at] != path[step - 1][at]]
        found[f"vin_{node(pin)}"] = pwl(path[0][at], edges, vdd)
    return found, len(path) * pause


def sources(inputs, change, slew, load, drive, vdd):
    """({source name: PWL}, start of the measured ramp, end of the run) from the rest state, in ns."""
    vector = change.before[0]
    found = {}
    for at, pin in enumerate(inputs):
        edges = [(LEAD + grid.ramp(slew) / 2, slew)] if pin == change.moved else []
        found[f"vin_{node(pin)}"] = pwl(vector[at], edges, vdd)
    return found, LEAD, LEAD + grid.ramp(slew) + grid.settle(load, drive)


def header(title, corner, netlist):
    return "\n".join([title, *corners.model_lines(corner), OPTIONS, f'.include "{netlist}"', ""])


def circuit(cell, ports, inputs, outputs, vdd):
    lines = [f"xdut {' '.join(node(port) for port in ports)} {cell}"]
    lines += [f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"vin_{node(pin)} {node(pin)} 0 0" for pin in inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in outputs]
    return lines


def rest_deck(rest, model):
    """(deck text, {state: [printed names]}): each state walked to at the first load, its nodes printed at the end."""
    corner, vdd = rest.corner, rest.corner.vdd
    load = grid.loads(model.drive)[0]
    pause = grid.settle(load, model.drive)
    nodes = restarted(rest.netlist, rest.cell, model.outputs)
    title = f"* {rest.stem}: {len(rest.states)} states walked to from power-up, {corner.name}"
    lines = [header(title, corner, rest.netlist), *circuit(rest.cell, rest.ports, model.inputs, model.outputs, vdd)]
    lines += [".control", "set numdgt=12", f"save {' '.join(f'v({name})' for name in nodes)}"]
    lines += [f"alter cload_{node(pin)} = {load * 1e-12:.6g}" for pin in model.outputs]
    names = {}
    for at, (state, path) in enumerate(rest.states):
        found, end = walk(model.inputs, path, pause, vdd)
        names[state] = [f"rest{at}_{number}" for number in range(len(nodes))]
        lines += [f"alter @{name}[pwl] = [ {text} ]" for name, text in found.items()]
        lines.append(f"tran {pause / MAX_STEPS * 1e-9 / 10:.6g} {end * 1e-9:.9g} 0 {pause / MAX_STEPS * 1e-9:.6g}")
        for name, net in zip(names[state], nodes):
            lines += [f"let {name} = v({net})[length(v({net})) - 1]", f"print {name}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def sweep_deck(sweep, model, rests, slews, loads):
    """(deck text, [(state, slew, load, data file, start, end)]), each state restarted from its rest voltages."""
    arc, corner, vdd = sweep.arc, sweep.corner, sweep.corner.vdd
    nodes = restarted(sweep.netlist, arc.cell, model.outputs)
    states = " ".join(f"s{state}" for state, _ in sweep.states)
    title = f"* {sweep.stem}: {arc.related} to {arc.pin} {arc.edge}, side states {states}, {corner.name}"
    lines = [header(title, corner, sweep.netlist), *circuit(arc.cell, sweep.ports, model.inputs, model.outputs, vdd)]

    # Rest voltages, set per side state before a reset
    lines.append(".param " + " ".join(f"zolp_rest{number}=0" for number in range(len(nodes))))
    lines += [f".ic v({net})={{zolp_rest{number}}}" for number, net in enumerate(nodes)]

    probes = f"v({node(arc.related)}) v({node(arc.pin)}) i(vvdd) i(vin_{node(arc.related)})"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {probes}"]
    points = []
    for state, chosen in sweep.states:
        change = arc.states[state]
        volts = rests[change.before]
        if len(volts) != len(nodes):
            raise ValueError(f"{sweep.stem}: {len(volts)} rest voltages of s{state} for {len(nodes)} nodes")
        lines += [f"alterparam zolp_rest{number} = {value:.12g}" for number, value in enumerate(volts)]
        lines.append("reset")
        for row, column in chosen or grid.points(slews, loads):
            slew, load = slews[row], loads[column]
            found, start, end = sources(model.inputs, change, slew, load, model.drive, vdd)
            data = f"{sweep.stem}.s{state}.{row}_{column}.txt"
            lines += [f"alter @{name}[pwl] = [ {text} ]" for name, text in found.items()]
            lines += [f"alter cload_{node(pin)} = {load * 1e-12:.6g}" for pin in model.outputs]
            window = end - start
            lines += [f"tran {window / MAX_STEPS * 1e-9 / 10:.6g} {end * 1e-9:.9g} {start * 1e-9:.9g} {window / MAX_STEPS * 1e-9:.6g}",
                      f"wrdata {data} {probes}", "destroy all"]
            points.append((state, slew, load, data, start, end))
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
