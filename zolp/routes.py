# ------------------------------------------------------------------------------
# routes.py  Routed lengths and vias of a net from DEF
# ------------------------------------------------------------------------------

import re

UNITS  = re.compile(r"(?m)^UNITS DISTANCE MICRONS (\d+) ;")
NUMBER = re.compile(r"-?\d+")


class RouteError(ValueError):
    pass


def net_statement(text, net):
    """Tokens of one net's statement in the NETS section, up to its semicolon."""
    start = text.find("\nNETS ")
    end = text.find("\nEND NETS", start)
    if start < 0 or end < 0:
        raise RouteError("no NETS section")
    found = re.search(rf"(?m)^\s*- {re.escape(net)} (.*?);\s*$", text[start:end], re.S)
    if not found:
        raise RouteError(f"no net {net} in NETS")
    return found[1].split()


def point(tokens, index, last, where):
    """(x, y) of a point ( x y [extension] ) at tokens[index], * taking the last value."""
    close = tokens.index(")", index) if ")" in tokens[index:] else -1
    values = tokens[index + 1:close]
    if tokens[index] != "(" or close < 0 or len(values) not in (2, 3):
        raise RouteError(f"{where}: {' '.join(tokens[index:index + 5])!r} is not a point")
    found = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if last is None:
                raise RouteError(f"{where}: * with no point before it")
            found.append(last[axis])
        elif NUMBER.fullmatch(value):
            found.append(int(value))
        else:
            raise RouteError(f"{where}: {value!r} is not a coordinate")
    return tuple(found), close + 1


def routed_lengths(text, net):
    """({layer: um of wire}, {via: count}) of one net's routing in a DEF text."""
    units = UNITS.search(text)
    if not units:
        raise RouteError("no UNITS DISTANCE MICRONS line")
    scale = int(units[1])
    tokens = net_statement(text, net)
    if "ROUTED" not in tokens:
        raise RouteError(f"net {net} is not routed")

    lengths, vias = {}, {}
    index = tokens.index("ROUTED") + 1
    while index < len(tokens):
        where = f"net {net}, token {index}"
        layer, index = tokens[index], index + 1
        last, path = None, []

        # Points of one segment, then a via or a patch
        while index < len(tokens) and tokens[index] == "(":
            last, index = point(tokens, index, last, where)
            path.append(last)
        if index < len(tokens) and tokens[index] == "RECT":
            # Skip the patches that the router adds to meet minimum area
            if ")" not in tokens[index:]:
                raise RouteError(f"{where}: RECT with no closing bracket")
            index = tokens.index(")", index) + 1
        elif index < len(tokens) and tokens[index] not in ("NEW", "+"):
            vias[tokens[index]] = vias.get(tokens[index], 0) + 1
            index += 1
        if not path:
            raise RouteError(f"{where}: layer {layer} with no point")
        for (x0, y0), (x1, y1) in zip(path, path[1:]):
            if x0 != x1 and y0 != y1:
                raise RouteError(f"{where}: diagonal wire on {layer}")
            lengths[layer] = lengths.get(layer, 0.0) + (abs(x1 - x0) + abs(y1 - y0)) / scale

        # Next segment, or the net's next attribute
        if index < len(tokens) and tokens[index] == "NEW":
            index += 1
        elif index < len(tokens) and tokens[index] == "+":
            break
        elif index < len(tokens):
            raise RouteError(f"{where}: {tokens[index]!r} after a segment")
    return lengths, vias
