# ------------------------------------------------------------------------------
# mos.py  MOS finger rows on the template's bands
# ------------------------------------------------------------------------------

import dataclasses

from zolp import layers, rules, template


@dataclasses.dataclass
class Terminal:
    """A source or drain between gates: contacted, or a bare series node."""
    net: str
    contacts: int = 0          # most contacts; 0 fills the column
    contacted: bool = True


@dataclasses.dataclass
class Finger:
    """One gate over the band."""
    net: str
    width: float
    length: float


@dataclasses.dataclass
class Placed:
    """Where a row put its gates and contacts, in cell microns."""
    kind: str
    gates: list                # (net, left, right, bottom, top) of each gate's poly
    columns: list              # (net, left, right, bottom, top) of each contact column's Metal1
    left: float
    right: float


def band(kind):
    if kind == "n":
        return template.NMOS_BOTTOM, template.NMOS_TOP
    if kind == "p":
        return template.PMOS_BOTTOM, template.PMOS_TOP
    raise rules.RuleError(f"device kind '{kind}' is neither n nor p")


def check(kind, finger, limits=None):
    if kind == "n":
        template.check_nmos(finger.width, finger.length, limits[2] if limits else template.NMOS_MAX_W)
    else:
        template.check_pmos(finger.width, finger.length)


def span(kind, width, limits=None):
    """Activ of a finger, aligned on the band's rail side."""
    bottom, top = limits[:2] if limits else band(kind)
    return (bottom, bottom + width) if kind == "n" else (top - width, top)


def contact_count(height):
    return int((height - 2 * rules.CNT_C + rules.CNT_B) / (rules.CNT_A + rules.CNT_B) + 1e-9)


def row_width(items):
    """Width of a tightly packed row's Activ from its item list."""
    edges = layout_x(items, 0.0)
    return round(edges[-1] - edges[0], 4)


def terminal_length(item, end):
    """Least length of a terminal's Activ: at a row end, or between gates."""
    if item.contacted:
        return (rules.CNT_F + rules.CNT_A + rules.CNT_C) if end else (2 * rules.CNT_F + rules.CNT_A)
    return rules.ACT_C if end else rules.GAT_B1


def validate(items):
    """Raise unless the items alternate terminals and fingers, ends on terminals."""
    if len(items) < 3 or len(items) % 2 == 0:
        raise rules.RuleError("a finger row alternates terminals and gates, starting and ending on a terminal")
    for index, item in enumerate(items):
        wanted = Terminal if index % 2 == 0 else Finger
        if not isinstance(item, wanted):
            raise rules.RuleError(f"item {index} of a finger row must be a {wanted.__name__}")


def layout_x(items, x, centres=None):
    """Left edge of each item and the Activ's right edge.

    With centres, each gate is centred there and terminals take the room
    between; without, the row is packed from x."""
    validate(items)
    fingers = items[1::2]
    if centres is None:
        centres, cursor = [], x + terminal_length(items[0], True)
        for index, finger in enumerate(fingers):
            centres.append(cursor + finger.length / 2)
            cursor += finger.length + (terminal_length(items[2 * index + 2], index == len(fingers) - 1))
    if len(centres) != len(fingers):
        raise rules.RuleError(f"a row of {len(fingers)} gates was given {len(centres)} centres")
    edges = [round(centres[0] - fingers[0].length / 2 - terminal_length(items[0], True), 4)]
    for index, finger in enumerate(fingers):
        left = round(centres[index] - finger.length / 2, 4)
        rules.on_grid(left, f"gate {finger.net} left edge")
        if left - edges[-1] < terminal_length(items[2 * index], index == 0) - 1e-6:
            space = "Cnt.f and Cnt.a" if items[2 * index].contacted else "Gat.b1"
            raise rules.RuleError(f"gate {finger.net} at {centres[index]} um is too close to its left neighbour ({space})")
        edges += [left, round(left + finger.length, 4)]
    edges.append(round(edges[-1] + terminal_length(items[-1], True), 4))
    return edges


# Finger row
def finger_row(canvas, kind, x, items, centres=None, limits=None):
    """Draw Activ, GatPoly, contacts and their Metal1 for one row.

    limits = (bottom, top, largest W) replaces the template's band, for trials."""
    band(kind)
    validate(items)
    for item in items[1::2]:
        check(kind, item, limits)
    rules.on_grid(x, "row origin")
    edges = layout_x(items, x, centres)
    gates, columns = [], []
    for index in range(1, len(items), 2):
        finger, left = items[index], edges[index]
        right = left + finger.length
        bottom, top = span(kind, finger.width, limits)
        start, end = activ_extent(edges, index, items)
        canvas.rect(layers.ACTIV, start, bottom, end, top)
        canvas.rect(layers.GATPOLY, left, bottom - rules.GAT_C, right, top + rules.GAT_C)
        gates.append((finger.net, left, right, bottom - rules.GAT_C, top + rules.GAT_C))
    for index in range(0, len(items), 2):
        terminal = items[index]
        if not terminal.contacted:
            continue
        neighbours = [items[n] for n in (index - 1, index + 1) if 0 <= n < len(items)]
        height = min(item.width for item in neighbours)
        bottom, top = span(kind, height, limits)
        left = contact_left(edges, index, len(items))
        count = contact_count(height)
        if terminal.contacts:
            count = min(count, terminal.contacts)
        if count < 1:
            raise rules.RuleError(f"terminal {terminal.net} is {height} um high and holds no contact (Cnt.a, Cnt.c)")
        stack = count * rules.CNT_A + (count - 1) * rules.CNT_B
        first = snap_down((bottom + top - stack) / 2)
        for n in range(count):
            y = first + n * (rules.CNT_A + rules.CNT_B)
            canvas.rect(layers.CONT, left, y, left + rules.CNT_A, y + rules.CNT_A)
        low, high = first - rules.M1_C1, first + stack + rules.M1_C1
        canvas.rect(layers.METAL1, left, low, left + rules.CNT_A, high)
        columns.append((terminal.net, left, left + rules.CNT_A, low, high))
    return Placed(kind, gates, columns, edges[0], edges[-1])


def contact_left(edges, index, count):
    """Left edge of a terminal's contacts: Cnt.c from a row end, else centred."""
    if index == 0:
        return edges[0] + rules.CNT_C
    if index == count - 1:
        return edges[index] + rules.CNT_F
    return snap_down((edges[index] + edges[index + 1] - rules.CNT_A) / 2)


def activ_extent(edges, index, items):
    """Left and right ends of a gate's Activ. A wider finger stops short of a
    narrower neighbour's terminal, so the narrow gate keeps Gat.d to it."""
    finger = items[index]
    start, end = edges[0], edges[-1]
    if index > 1:
        start = edges[index - 1]
        if items[index - 2].width < finger.width:
            start = neighbour_edge(items[index - 1], edges[index - 1], rules.CNT_F, +1)
    if index + 2 < len(items):
        end = edges[index + 2]
        if items[index + 2].width < finger.width:
            end = neighbour_edge(items[index + 1], edges[index + 2], rules.CNT_F, -1)
    return start, end


def neighbour_edge(terminal, gate_edge, gap, direction):
    """Where a wide finger's Activ ends beside a narrow neighbour's gate."""
    if terminal.contacted:
        return gate_edge + direction * gap
    return gate_edge + direction * rules.GAT_D


def snap_down(value):
    return int(round(value, 6) / rules.GRID + 1e-9) * rules.GRID


# Gate contact
def gate_contact(canvas, x, y, poly_left, poly_right, pad=None):
    """Contact on GatPoly centred at (x, y), with its Metal1 pad.

    The pad is (left, bottom, right, top) in cell microns; by default a
    vertical bar of the least area that M1.d allows."""
    half = rules.CNT_A / 2
    canvas.rect(layers.GATPOLY, min(poly_left, x - half - rules.CNT_D), y - half - rules.CNT_D,
                max(poly_right, x + half + rules.CNT_D), y + half + rules.CNT_D)
    canvas.rect(layers.CONT, x - half, y - half, x + half, y + half)
    if pad is None:
        length = snap_up(rules.M1_D / rules.M1_A)
        pad = (x - half, y - length / 2, x + half, y + length / 2)
        pad = (pad[0], snap_down(pad[1]), pad[2], snap_down(pad[1]) + length)
    canvas.rect(layers.METAL1, *pad)
    return pad


def snap_up(value):
    steps = round(value, 6) / rules.GRID
    return (int(steps) + (1 if steps - int(steps) > 1e-9 else 0)) * rules.GRID


# Gate column
def join_gate(canvas, nmos_gate, pmos_gate, jog):
    """Run GatPoly from an NMOS gate up to the PMOS gate above it, stepping
    from the NMOS length to the PMOS length at the jog height."""
    _, n_left, n_right, _, n_top = nmos_gate
    _, p_left, p_right, p_bottom, _ = pmos_gate
    canvas.rect(layers.GATPOLY, n_left, n_top - rules.GAT_C, n_right, jog)
    canvas.rect(layers.GATPOLY, p_left, jog, p_right, p_bottom + rules.GAT_C)


# Chains of fingers
def chain(*parts):
    """Join item lists that share their end terminals into one row."""
    items = []
    for part in parts:
        part = list(part)
        if items and isinstance(items[-1], Terminal) and part and isinstance(part[0], Terminal):
            last, first = items[-1], part[0]
            if last.net != first.net:
                raise rules.RuleError(f"cannot join terminal {last.net} to terminal {first.net}")
            counts = [count for count in (last.contacts, first.contacts) if count]
            items[-1] = Terminal(last.net, min(counts) if counts else 0, last.contacted and first.contacted)
            part = part[1:]
        items += part
    return items
