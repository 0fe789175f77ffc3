# ------------------------------------------------------------------------------
# cells.py  Pins, functions and side states of the characterised cells
# ------------------------------------------------------------------------------

import collections
import dataclasses
import itertools


@dataclasses.dataclass(frozen=True)
class Change:
    """One input move from a reachable state, with the shortest way there."""

    path:   tuple   # input vectors from power-up, the last one the state moved from
    moved:  str
    before: tuple   # (vector, stored)
    after:  tuple


@dataclasses.dataclass(frozen=True)
class Arc:
    """An output edge made by one input, with every side state that makes it."""

    cell:    str
    related: str
    pin:     str
    edge:    str     # output edge, "rise" or "fall"
    sense:   str
    states:  tuple   # Changes

    @property
    def name(self):
        return f"{self.related}-{self.pin}.{self.edge}"


@dataclasses.dataclass(frozen=True)
class Model:
    """A cell's logic as a machine over input vectors and stored rails."""

    name:       str
    inputs:     tuple
    outputs:    tuple
    drive:      int
    show:       object                 # (levels, stored) -> {output: level}
    functions:  dict = None            # Liberty function of each output
    tables:     tuple = ()             # Liberty statetables, (inputs, node, rows)
    held:       dict = None            # output: its statetable node
    states:     dict = None            # output: its state function, where not the node alone
    stored:     tuple = ()
    update:     object = None          # (levels, stored) -> stored
    legal:      object = None          # levels -> bool
    start:      object = None          # levels -> bool, vectors the cell powers up in
    nodes:      object = None          # (levels, stored) -> {inner node: level}

    def levels(self, vector):
        return dict(zip(self.inputs, vector))

    def allowed(self, vector):
        return self.legal is None or self.legal(self.levels(vector))

    def step(self, vector, stored):
        if self.update is None:
            return ()
        levels = self.levels(vector)
        found = self.update(levels, dict(zip(self.stored, stored)))
        return tuple(found[name] for name in self.stored)

    def shown(self, state):
        vector, stored = state
        return self.show(self.levels(vector), dict(zip(self.stored, stored)))

    def inner(self, state):
        vector, stored = state
        return self.nodes(self.levels(vector), dict(zip(self.stored, stored))) if self.nodes else {}


# ------------------------------------------------------------------------------
# State walk
# ------------------------------------------------------------------------------

def explore(model):
    """(shortest path to each reachable state, every single-input change), breadth first."""
    vectors = [vector for vector in itertools.product((0, 1), repeat=len(model.inputs)) if model.allowed(vector)]
    starts  = [vector for vector in vectors if model.start is None or model.start(model.levels(vector))]
    paths, queue, changes = {}, collections.deque(), []

    # Power-up
    for vector in starts:
        state = (vector, model.step(vector, (0,) * len(model.stored)))
        if state not in paths:
            paths[state] = (vector,)
            queue.append(state)

    # Moves
    while queue:
        state = queue.popleft()
        vector = state[0]
        for at, pin in enumerate(model.inputs):
            moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
            if not model.allowed(moved):
                continue
            end = (moved, model.step(moved, state[1]))
            if end not in paths:
                paths[end] = paths[state] + (moved,)
                queue.append(end)
            changes.append(Change(paths[state], pin, state, end))
    return paths, changes


def arcs(model):
    """Every output edge that one input move makes, each with all its side states."""
    _, changes = explore(model)
    found = collections.defaultdict(list)
    for change in changes:
        before, after = model.shown(change.before), model.shown(change.after)
        for pin in model.outputs:
            if before[pin] != after[pin]:
                edge = "rise" if after[pin] else "fall"
                found[change.moved, pin, edge].append(change)

    # Arcs, in port order
    result = []
    for (related, pin, edge), states in found.items():
        senses = {("positive" if (change.after[0][model.inputs.index(related)] == 1) == (edge == "rise") else "negative")
                  for change in states}
        if len(senses) != 1:
            raise ValueError(f"{model.name}: {related} to {pin} {edge} is not unate")
        result.append(Arc(model.name, related, pin, edge, f"{senses.pop()}_unate", tuple(states)))
    order = {name: at for at, name in enumerate(model.inputs + model.outputs)}
    return sorted(result, key=lambda arc: (order[arc.pin], order[arc.related], arc.edge))


def rests(model):
    """Every reachable state, for leakage."""
    paths, _ = explore(model)
    return sorted(paths, key=lambda state: (state[0], state[1]))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def _inv(levels, stored):
    return {"Y": 1 - levels["A"]}


def _buf(levels, stored):
    return {"Y": levels["A"]}


# PS0 gate: each rail is set while PC is low and its pull-down conducts, cleared
# while PC is high, and held by its keeper otherwise.
def _dand2_update(levels, stored):
    if levels["PC"]:
        return {"IQ0": 0, "IQ1": 0}
    return {"IQ0": stored["IQ0"] | levels["A0"] | levels["B0"],
            "IQ1": stored["IQ1"] | (levels["A1"] & levels["B1"])}


def _dand2_show(levels, stored):
    return {"Z0": stored["IQ0"], "Z1": stored["IQ1"]}


def _dand2_legal(levels):
    return not (levels["A0"] and levels["A1"]) and not (levels["B0"] and levels["B1"])


def _dand2_nodes(levels, stored):
    return {"x0": 1 - stored["IQ0"], "x1": 1 - stored["IQ1"], "phi": 1 - levels["PC"]}


DAND2_TABLES = (
    ("PC A1 B1", "IQ1", ("H - - : - : L", "L H H : - : H", "L L - : - : N", "L H L : - : N")),
    ("PC A0 B0", "IQ0", ("H - - : - : L", "L H - : - : H", "L L H : - : H", "L L L : - : N")),
)

# Lookahead twin: as the PS0 gate, but it precharges only while PC and EVALB
# are both high, and evaluates as soon as either falls.
def _dand2la_update(levels, stored):
    return _dand2_update(dict(levels, PC=levels["PC"] & levels["EVALB"]), stored)


def _dand2la_nodes(levels, stored):
    return _dand2_nodes(dict(levels, PC=levels["PC"] & levels["EVALB"]), stored)


DAND2LA_TABLES = (
    ("PC EVALB A1 B1", "IQ1", ("H H - - : - : L", "L - H H : - : H", "H L H H : - : H", "L - L - : - : N",
                               "L - H L : - : N", "H L L - : - : N", "H L H L : - : N")),
    ("PC EVALB A0 B0", "IQ0", ("H H - - : - : L", "L - H - : - : H", "H L H - : - : H", "L - L H : - : H",
                               "H L L H : - : H", "L - L L : - : N", "H L L L : - : N")),
)

# Muller C-element: the state node is set while A and B are both high,
# cleared while both are low, and held by the keeper otherwise.
def _c2_update(levels, stored):
    if levels["A"] == levels["B"]:
        return {"IQ": levels["A"]}
    return stored


def _c2_show(levels, stored):
    return {"Q": stored["IQ"]}


def _c2_nodes(levels, stored):
    return {"x": 1 - stored["IQ"]}


# Asymmetric C-element with set: PC or S clears the state node whatever A and
# B do, and with both low it is set while A and B are both high. Q = S | IQ.
def _ac2_update(levels, stored):
    if levels["PC"] or levels["S"]:
        return {"IQ": 0}
    return {"IQ": stored["IQ"] | (levels["A"] & levels["B"])}


# Cells with a set input show Q = S | state
def _set_show(levels, stored):
    return {"Q": levels["S"] | stored["IQ"]}


# Seed the series nodes too: without them the operating point of a held
# clear state fell to the set one
def _ac2_nodes(levels, stored):
    pc, s = levels["PC"], levels["S"]
    return {"x": 1 - stored["IQ"], "xb": stored["IQ"], "enable": 1 - (pc | s), "n1": 1 - pc, "pcd": pc, "sb": 1 - s,
            "e1": 1, "e2": 1, "m2": 0, "m3": 0}


# C-element with set: S clears the state node whatever A and B do, and with S
# low it follows A and B where they agree. Q = S | IQ.
def _c2s_update(levels, stored):
    if levels["S"]:
        return {"IQ": 0}
    return _c2_update(levels, stored)


def _c2s_nodes(levels, stored):
    return {"x": 1 - stored["IQ"], "xb": stored["IQ"], "sb": 1 - levels["S"], "p1": 1, "m2": 0, "m3": 0}


# Two series PMOS stacks. Their inner nodes mirror each other, so the
# extracted netlist keeps the layout's names for them, and a seed by the
# schematic's name would be dropped without a word
def _c2s_2_nodes(levels, stored):
    nodes = _c2s_nodes(levels, stored)
    del nodes["p1"]
    return nodes


C2S_TABLES = (("S A B", "IQ", ("H - - : - : L", "L H H : - : H", "L L L : - : L", "L H L : - : N", "L L H : - : N")),)
C2_TABLES  = (("A B", "IQ", ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N")),)
AC2_TABLES = (("PC S A B", "IQ", ("H - - - : - : L", "L H - - : - : L", "L L H H : - : H", "L L L - : - : N",
                                   "L L H L : - : N")),)

# C-element with set, whose two-stack version differs in its inner nodes alone
C2S = Model("zolp_c2s_1", ("A", "B", "S"), ("Q",), 1, _set_show, tables=C2S_TABLES, held={"Q": "IQ"},
            states={"Q": "S | IQ"}, stored=("IQ",), update=_c2s_update,
            start=lambda levels: not levels["A"] and not levels["B"], nodes=_c2s_nodes)

MODELS = {
    "zolp_tiehi":   Model("zolp_tiehi", (), ("HI",), 1, lambda levels, stored: {"HI": 1}, {"HI": "1"}),
    "zolp_tielo":   Model("zolp_tielo", (), ("LO",), 1, lambda levels, stored: {"LO": 0}, {"LO": "0"}),
    "zolp_inv_1":   Model("zolp_inv_1", ("A",), ("Y",), 1, _inv, {"Y": "!A"}),
    "zolp_buf_2":   Model("zolp_buf_2", ("A",), ("Y",), 2, _buf, {"Y": "A"}),
    "zolp_nand2_1": Model("zolp_nand2_1", ("A", "B"), ("Y",), 1,
                          lambda levels, stored: {"Y": 1 - (levels["A"] & levels["B"])}, {"Y": "!(A & B)"}),
    "zolp_nand3_1": Model("zolp_nand3_1", ("A", "B", "C"), ("Y",), 1,
                          lambda levels, stored: {"Y": 1 - (levels["A"] & levels["B"] & levels["C"])},
                          {"Y": "!(A & B & C)"}),
    "zolp_dly4_1":  Model("zolp_dly4_1", ("A",), ("Y",), 1, _buf, {"Y": "A"}),
    "zolp_or2_1":   Model("zolp_or2_1", ("A", "B"), ("Y",), 1, lambda levels, stored: {"Y": levels["A"] | levels["B"]},
                          {"Y": "A | B"}),
    "zolp_c2_1":    Model("zolp_c2_1", ("A", "B"), ("Q",), 1, _c2_show, tables=C2_TABLES, held={"Q": "IQ"},
                          stored=("IQ",), update=_c2_update, start=lambda levels: not levels["A"] and not levels["B"],
                          nodes=_c2_nodes),
    "zolp_c2s_1":   C2S,
    "zolp_c2s_2":   dataclasses.replace(C2S, name="zolp_c2s_2", nodes=_c2s_2_nodes),
    "zolp_ac2_1":   Model("zolp_ac2_1", ("A", "B", "PC", "S"), ("Q",), 1, _set_show, tables=AC2_TABLES, held={"Q": "IQ"},
                          states={"Q": "S | IQ"}, stored=("IQ",), update=_ac2_update,
                          start=lambda levels: levels["PC"] == 1 and not levels["A"] and not levels["B"],
                          nodes=_ac2_nodes),
    "zolp_dand2_1": Model("zolp_dand2_1", ("A0", "A1", "B0", "B1", "PC"), ("Z0", "Z1"), 1, _dand2_show,
                          tables=DAND2_TABLES, held={"Z0": "IQ0", "Z1": "IQ1"}, stored=("IQ0", "IQ1"), update=_dand2_update,
                          legal=_dand2_legal, start=lambda levels: levels["PC"] == 1, nodes=_dand2_nodes),
    "zolp_dand2la_1": Model("zolp_dand2la_1", ("A0", "A1", "B0", "B1", "PC", "EVALB"), ("Z0", "Z1"), 1, _dand2_show,
                            tables=DAND2LA_TABLES, held={"Z0": "IQ0", "Z1": "IQ1"}, stored=("IQ0", "IQ1"),
                            update=_dand2la_update, legal=_dand2_legal,
                            start=lambda levels: levels["PC"] == 1 and levels["EVALB"] == 1, nodes=_dand2la_nodes),
}

# The two-finger C-element has zolp_c2_1's logic and output inverter, so it
# keeps the load index of drive 1. Its 2 names the stronger PMOS stack
MODELS["zolp_c2_2"] = dataclasses.replace(MODELS["zolp_c2_1"], name="zolp_c2_2")

# Cells with no logic, listed in Liberty with their area alone
PHYSICAL = ("zolp_tap", "zolp_fill_1", "zolp_fill_2", "zolp_fill_4", "zolp_fill_8")
