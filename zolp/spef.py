# ------------------------------------------------------------------------------
# spef.py  Routed net parasitics from SPEF into token decks
# ------------------------------------------------------------------------------

import dataclasses
import os
import pathlib
import re

# Units of IEEE 1481, in F, ohm, s and H
UNITS = {
    "*C_UNIT": {"FF":    1e-15, "PF":   1e-12},
    "*R_UNIT": {"OHM":   1.0,   "KOHM": 1e3},
    "*T_UNIT": {"PS":    1e-12, "NS":   1e-9},
    "*L_UNIT": {"HENRY": 1.0,   "MH":   1e-3, "UH": 1e-6},
}
NEEDED_UNITS = ("*C_UNIT", "*R_UNIT")
SEPARATORS   = ("*DIVIDER", "*DELIMITER")
DIRECTIONS   = ("I", "O", "B")

# Keywords read and passed over
HEADER   = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*BUS_DELIMITER")
SECTIONS = ("*NAME_MAP", "*PORTS", "*PHYSICAL_PORTS", "*POWER_NETS", "*GROUND_NETS")

# A net's total holds 6 digits, as do its caps
TOTAL_TOLERANCE = 1e-4     # relative
TOTAL_FLOOR     = 1e-21    # F, for nets of no capacitance

NUMBER  = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INDEX   = re.compile(r"\*\d+")
PREFIX  = re.compile(r"[A-Za-z0-9]+")
SPICE   = re.compile(r"[A-Za-z0-9_./]+")


class SpefError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True, order=True)
class Node:
    kind: str              # port, pin or internal
    name: str              # port, instance or net
    part: str = ""         # pin, or number of an internal node

    def __str__(self):
        return self.name if self.kind == "port" else f"{self.name}:{self.part}"


@dataclasses.dataclass(frozen=True)
class Coupling:
    node:   Node           # of this net
    other:  Node           # of another net
    net:    str | None     # the other net, None when the file holds none of that node
    farads: float


@dataclasses.dataclass(frozen=True)
class Net:
    name:      str
    total:     float       # F, as *D_NET gives it
    ports:     tuple       # (port, direction)
    pins:      tuple       # (instance, pin, direction)
    grounds:   tuple       # (node, F)
    couplings: tuple       # Coupling
    resistors: tuple       # (node, node, ohm)

    def nodes(self):
        """Every node of this net that the file names."""
        found = {Node("port", port) for port, _ in self.ports}
        found |= {Node("pin", instance, pin) for instance, pin, _ in self.pins}
        found |= {node for node, _ in self.grounds}
        found |= {coupling.node for coupling in self.couplings}
        found |= {node for a, b, _ in self.resistors for node in (a, b)}
        return found


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def read(source):
    """{net: Net} of every net of a SPEF file or text, values in F and ohm."""
    text, label = source_text(source)
    try:
        return resolved(*scan(text))
    except SpefError as error:
        raise SpefError(f"{label}: {error}") from None


def source_text(source):
    """(text, label) of a path, or of the text itself."""
    if isinstance(source, os.PathLike) or (isinstance(source, str) and source and "\n" not in source
                                            and not source.startswith(("*", "//"))):
        try:
            return pathlib.Path(source).read_text(), f"SPEF {source}"
        except (OSError, UnicodeDecodeError) as error:
            raise SpefError(f"SPEF {source}: {error}") from None
    if not isinstance(source, str):
        raise SpefError(f"SPEF source {source!r} is neither a path nor text")
    return source, "SPEF text"


@dataclasses.dataclass
class RawNet:
    token:  str
    total:  float
    where:  str
    conn:   list = dataclasses.field(default_factory=list)
    caps:   list = dataclasses.field(default_factory=list)
    res:    list = dataclasses.field(default_factory=list)
    opened: bool = False   # *CONN seen


def scan(text):
    """Header, name map, ports and nets of a SPEF text, names still as written."""
    header, names, ports, nets = {}, {}, {}, []
    section, net, first = None, None, True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        where, key = f"line {number}", words[0]
        if first and key != "*SPEF":
            raise SpefError(f"{where}: {key} where *SPEF opens the file")
        first = False

        # Header
        if key in UNITS:
            header[key] = unit(key, words, where)
        elif key in SEPARATORS:
            if len(words) != 2 or words[1] not in (".", "/", ":", "|"):
                raise SpefError(f"{where}: {line.strip()!r} is not a separator")
            header[key] = words[1]
        elif key in HEADER:
            pass
        elif key in SECTIONS:
            if net:
                raise SpefError(f"{where}: {key} inside net {names.get(net.token, net.token)}")
            section = key

        # Nets
        elif key == "*D_NET":
            if net:
                raise SpefError(f"{where}: *D_NET before *END of net {names.get(net.token, net.token)}")
            if len(words) != 3:
                raise SpefError(f"{where}: *D_NET wants a net and its total")
            net = RawNet(words[1], value(words[2], header_unit(header, "*C_UNIT", where), where), where)
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            if not net:
                raise SpefError(f"{where}: {key} outside a *D_NET")
            if key == "*CONN":
                net.opened = True
            elif not net.opened:
                raise SpefError(f"{net.where}: net {names.get(net.token, net.token)} has no *CONN section")
            section = key
        elif key == "*END":
            if not net:
                raise SpefError(f"{where}: *END outside a *D_NET")
            if not net.conn:
                raise SpefError(f"{net.where}: net {names.get(net.token, net.token)} has no *CONN section")
            nets.append(net)
            net, section = None, None

        # Entries
        elif section == "*CONN" and key in ("*P", "*I"):
            if len(words) < 3 or words[2] not in DIRECTIONS:
                raise SpefError(f"{where}: {line.strip()!r} is not a connection")
            net.conn.append((key, words[1], words[2], where))
        elif section == "*CONN" and key == "*N":
            pass               # internal node coordinates
        elif section == "*CAP" and len(words) in (3, 4):
            identifier(key, where)
            net.caps.append((words[1:-1], value(words[-1], header_unit(header, "*C_UNIT", where), where), where))
        elif section == "*RES" and len(words) == 4:
            identifier(key, where)
            net.res.append((words[1:3], value(words[3], header_unit(header, "*R_UNIT", where), where), where))
        elif section == "*NAME_MAP" and len(words) == 2 and INDEX.fullmatch(key):
            if key in names:
                raise SpefError(f"{where}: {key} mapped twice")
            names[key] = words[1]
        elif section in ("*PORTS", "*PHYSICAL_PORTS") and len(words) >= 2 and words[1] in DIRECTIONS:
            ports[key] = words[1]
        elif section in ("*POWER_NETS", "*GROUND_NETS") and not key.startswith("*"):
            pass
        else:
            raise SpefError(f"{where}: {line.strip()[:60]!r} is not read")

    if first:
        raise SpefError("empty file")
    if net:
        raise SpefError(f"cut before *END of net {names.get(net.token, net.token)}")
    missing = [key for key in NEEDED_UNITS + SEPARATORS if key not in header]
    if missing:
        raise SpefError(f"header lacks {', '.join(missing)}")
    if header["*DIVIDER"] == header["*DELIMITER"]:
        raise SpefError("divider and delimiter are the same character")
    if not nets:
        raise SpefError("no *D_NET")
    return header, names, ports, nets


def unit(key, words, where):
    """Scale of a unit line, in SI."""
    if len(words) != 3 or words[2].upper() not in UNITS[key]:
        raise SpefError(f"{where}: {' '.join(words)!r} is not a {key} of {', '.join(UNITS[key])}")
    scale = value(words[1], 1.0, where)
    if scale == 0:
        raise SpefError(f"{where}: {key} of zero")
    return scale * UNITS[key][words[2].upper()]


def header_unit(header, key, where):
    if key not in header:
        raise SpefError(f"{where}: a value with no {key} above it")
    return header[key]


def value(text, scale, where):
    """A non-negative number of the file, times its unit."""
    if not NUMBER.fullmatch(text):
        raise SpefError(f"{where}: {text!r} is not a number")
    found = float(text)
    if found < 0:
        raise SpefError(f"{where}: {text} is negative")
    return found * scale


def identifier(text, where):
    if not text.isdigit():
        raise SpefError(f"{where}: {text!r} is not an element number")


# ------------------------------------------------------------------------------
# Names and nodes
# ------------------------------------------------------------------------------

def plain(text, divider, where):
    """A name without its escapes, with / between hierarchy levels."""
    found, escaped = [], False
    for char in text:
        if escaped:
            found.append(char)
            escaped = False
        elif char == "\\":
            escaped = True
        else:
            found.append("/" if char == divider else char)
    if escaped or not found:
        raise SpefError(f"{where}: {text!r} is not a name")
    return "".join(found)


def split(text, delimiter):
    """(head, part) of a node at its last unescaped delimiter, part None without one."""
    position, escaped = -1, False
    for index, char in enumerate(text):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == delimiter:
            position = index
    if position < 0:
        return text, None
    return text[:position], text[position + 1:]


class Names:
    """Name map, ports and nets of one file, to turn its tokens into nodes."""

    def __init__(self, header, names, ports, raw):
        self.divider, self.delimiter = header["*DIVIDER"], header["*DELIMITER"]
        self.map = {index: plain(name, self.divider, f"*NAME_MAP {index}") for index, name in names.items()}
        self.ports = {self.name(port, "*PORTS"): direction for port, direction in ports.items()}
        self.nets = {}
        self.port_net, self.pin_net = {}, {}
        for net in raw:
            name = self.name(net.token, net.where)
            if name in self.nets:
                raise SpefError(f"{net.where}: net {name} appears twice")
            self.nets[name] = net
        for name, net in self.nets.items():
            for kind, token, _, where in net.conn:
                node = self.node(token, where)
                if (kind == "*P") != (node.kind == "port"):
                    raise SpefError(f"{where}: {token} is not a {'port' if kind == '*P' else 'pin'}")
                table = self.port_net if kind == "*P" else self.pin_net
                key = node.name if kind == "*P" else (node.name, node.part)
                if table.setdefault(key, name) != name:
                    raise SpefError(f"{where}: {node} is on nets {table[key]} and {name}")

    def name(self, token, where):
        if INDEX.fullmatch(token):
            if token not in self.map:
                raise SpefError(f"{where}: {token} is not in *NAME_MAP")
            return self.map[token]
        return plain(token, self.divider, where)

    def node(self, token, where):
        """Node of a token, a port alone or a net's or instance's part after the delimiter."""
        head, part = split(token, self.delimiter)
        if part is None:
            port = self.name(head, where)
            if port not in self.ports and port not in self.port_net:
                raise SpefError(f"{where}: {token} is neither a port nor a node")
            return Node("port", port)
        if not part:
            raise SpefError(f"{where}: {token} is not a node")
        owner = self.name(head, where)
        if owner in self.nets and part.isdigit():
            return Node("internal", owner, part)
        return Node("pin", owner, plain(part, self.divider, where))

    def net_of(self, node):
        if node.kind == "internal":
            return node.name
        if node.kind == "port":
            return self.port_net.get(node.name)
        return self.pin_net.get((node.name, node.part))


def resolved(header, names, ports, raw):
    """{net: Net} with every token turned into a node of its net."""
    table = Names(header, names, ports, raw)
    found = {}
    for name, net in table.nets.items():
        ports_of, pins_of = [], []
        for kind, token, direction, where in net.conn:
            node = table.node(token, where)
            if kind == "*P":
                ports_of.append((node.name, direction))
            else:
                pins_of.append((node.name, node.part, direction))
        own = {Node("port", port) for port, _ in ports_of} | {Node("pin", i, p) for i, p, _ in pins_of}

        def mine(node):
            return node in own or (node.kind == "internal" and node.name == name)

        # Caps
        grounds, couplings = [], []
        for tokens, farads, where in net.caps:
            nodes = [table.node(token, where) for token in tokens]
            sides = [mine(node) for node in nodes]
            if len(nodes) == 1:
                if not sides[0]:
                    raise SpefError(f"{where}: ground cap on {nodes[0]}, not a node of net {name}")
                grounds.append((nodes[0], farads))
                continue
            if sides.count(True) != 1:
                raise SpefError(f"{where}: coupling cap {nodes[0]} to {nodes[1]} with "
                                f"{'both nodes' if all(sides) else 'no node'} of net {name}")
            node, other = nodes if sides[0] else nodes[::-1]
            couplings.append(Coupling(node, other, table.net_of(other), farads))

        # Resistors
        resistors = []
        for tokens, ohms, where in net.res:
            a, b = (table.node(token, where) for token in tokens)
            for node in (a, b):
                if not mine(node):
                    raise SpefError(f"{where}: resistor node {node} is not of net {name}")
            resistors.append((a, b, ohms))

        # Total against the caps
        total = sum(farads for _, farads in grounds) + sum(coupling.farads for coupling in couplings)
        if abs(total - net.total) > TOTAL_TOLERANCE * max(total, net.total) + TOTAL_FLOOR:
            raise SpefError(f"{net.where}: net {name} totals {net.total:.6g} F, its caps {total:.6g} F")

        found[name] = Net(name, net.total, tuple(ports_of), tuple(pins_of), tuple(grounds), tuple(couplings),
                          tuple(resistors))
    return found


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

def driver(net):
    """Node of a net's driver, by the *CONN directions: an output pin or an input port."""
    found = [Node("pin", instance, pin) for instance, pin, direction in net.pins if direction == "O"]
    found += [Node("port", port) for port, direction in net.ports if direction == "I"]
    if len(found) != 1:
        raise SpefError(f"net {net.name} has {len(found)} drivers in *CONN"
                        + (f": {', '.join(map(str, found))}" if found else ""))
    return found[0]


def node_names(net):
    """{node: deck node} of a net, the driver's piece named as the net."""
    start, nodes = driver(net), net.nodes()
    if not net.resistors:
        return {node: net.name for node in nodes}

    # Pieces joined by resistors of 0 ohm
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    links = {node: set() for node in nodes}
    for a, b, ohms in net.resistors:
        links[a].add(b)
        links[b].add(a)
        if ohms == 0:
            parent[root(a)] = root(b)

    # Every node reached from the driver
    reached, queue = {start}, [start]
    while queue:
        for other in links[queue.pop()] - reached:
            reached.add(other)
            queue.append(other)
    opens = sorted(nodes - reached)
    if opens:
        raise SpefError(f"net {net.name}: {', '.join(map(str, opens[:3]))} not reached from driver {start}")

    # Name each piece after its first pin, port or internal node
    pieces = {}
    for node in nodes:
        pieces.setdefault(root(node), []).append(node)
    found = {}
    for members in pieces.values():
        if start in members:
            word = net.name
        else:
            first = min(members, key=naming_order)
            label = {"pin": f"{first.name}_{first.part}", "port": "port", "internal": first.part}[first.kind]
            word = f"{net.name}__{label}"
        found |= {node: word for node in members}
    return found


def naming_order(node):
    """Pins first, then ports, then internal nodes by number."""
    number = int(node.part) if node.kind == "internal" else 0
    return ("pin", "port", "internal").index(node.kind), node.name, number, node.part


def farads_text(farads):
    return f"{farads * 1e15:.6g}f"


def ohms_text(ohms):
    return f"{ohms:.6g}"


def wire_lines(parasitics, nets, prefix):
    """ngspice lines of the routed nets of a deck, with {(instance, pin) or port: deck node}.

    Element names start R<prefix>_ and C<prefix>_, so the lines of two corners
    differ. A coupling between two nets of the deck is written once.
    """
    if not isinstance(prefix, str) or not PREFIX.fullmatch(prefix):
        raise SpefError(f"element prefix {prefix!r} is not letters and digits")
    wanted = list(dict.fromkeys(nets))
    missing = [net for net in wanted if net not in parasitics]
    if missing:
        raise SpefError(f"{len(missing)} nets of the deck missing from the extraction: {', '.join(missing[:5])}")
    names = {net: node_names(parasitics[net]) for net in wanted}

    # Deck nodes, one for each piece, apart whatever the case
    seen = {}
    for net, table in names.items():
        for word in sorted(set(table.values())):
            if not SPICE.fullmatch(word):
                raise SpefError(f"net {net}: node {word} holds characters ngspice may not read")
            earlier = seen.setdefault(word.lower(), (net, word))
            if earlier != (net, word):
                raise SpefError(f"deck node {word} of net {net} clashes with {earlier[1]} of net {earlier[0]}")

    # Couplings between nets of the deck, from the first net that lists them
    sides = {}
    for net in wanted:
        for coupling in parasitics[net].couplings:
            if coupling.net in names and coupling.farads > 0:
                sides.setdefault(frozenset((net, coupling.net)), {}).setdefault(net, []).append(coupling)
    chosen = {}
    for pair, by_net in sides.items():
        listed = [net for net in wanted if net in by_net]
        if len(listed) == 2:
            first, second = (sum(coupling.farads for coupling in by_net[net]) for net in listed)
            if abs(first - second) > TOTAL_TOLERANCE * max(first, second) + TOTAL_FLOOR:
                raise SpefError(f"nets {listed[0]} and {listed[1]} list {first:.6g} F and {second:.6g} F "
                                f"of coupling between them")
        chosen[pair] = listed[0]

    lines, nodes = [], {}
    for net in wanted:
        lines += net_lines(parasitics[net], names, chosen, prefix)
        table = names[net]
        for port, _ in parasitics[net].ports:
            nodes[port] = table[Node("port", port)]
        for instance, pin, _ in parasitics[net].pins:
            nodes[(instance, pin)] = table[Node("pin", instance, pin)]
    return lines, nodes


def net_lines(net, names, chosen, prefix):
    """Resistors and caps of one net of the deck."""
    table, count = names[net.name], {"R": 0, "C": 0}

    def element(kind, a, b, text):
        count[kind] += 1
        return f"{kind}{prefix}_{net.name}_{count[kind]} {a} {b} {text}"

    lines = [f"* Net {net.name}, {farads_text(net.total)} in all"]

    # Resistors and ground caps
    for a, b, ohms in net.resistors:
        if table[a] != table[b]:
            lines.append(element("R", table[a], table[b], ohms_text(ohms)))
    for node, farads in net.grounds:
        if farads > 0:
            lines.append(element("C", table[node], 0, farads_text(farads)))

    # Couplings inside the deck, and those outside to ground
    outside = []
    for coupling in net.couplings:
        if coupling.farads == 0:
            continue
        if coupling.net not in names:
            outside.append(coupling)
        elif chosen[frozenset((net.name, coupling.net))] == net.name:
            # Take a node that the other net names nowhere else as that net's
            # node when the net is one piece
            other = names[coupling.net].get(coupling.other)
            if other is None and set(names[coupling.net].values()) == {coupling.net}:
                other = coupling.net
            if other is None:
                raise SpefError(f"net {net.name}: coupling node {coupling.other} is no piece of net {coupling.net}")
            lines.append(element("C", table[coupling.node], other, farads_text(coupling.farads)))
    if outside:
        lines.append(f"* {len(outside)} coupling{'s' * (len(outside) > 1)} to nets outside the deck, grounded")
        lines += [element("C", table[coupling.node], 0, farads_text(coupling.farads)) for coupling in outside]
    return lines
