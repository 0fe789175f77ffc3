# ------------------------------------------------------------------------------
# stages.py  Styles, cells, nets and stages of the FIFOs
# ------------------------------------------------------------------------------

import dataclasses
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

BITS   = 4
STAGES = 10
RAILS  = (0, 1)            # false rail, true rail


class FifoError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Styles
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Style:
    name:  str
    title: str
    gate:  str
    early: bool            # done detected before the gates, on their inputs
    fast:  bool            # detector of C-elements that fall faster than they rise

    @property
    def lookahead(self):
        return self.gate == "zolp_dand2la_1"


# The lookahead styles of early evaluation need the fast detector to capture
# their spacer, and PS0 takes it too, because it shortened PS0's cycle at ss
# by more than 3 % (architecture section 4.7)
STYLES = {
    "ps0":  Style("ps0",  "PS0",   "zolp_dand2_1",   early=False, fast=True),
    "lp31": Style("lp31", "LP3/1", "zolp_dand2la_1", early=False, fast=True),
    "lp22": Style("lp22", "LP2/2", "zolp_dand2_1",   early=True,  fast=False),
    "lp21": Style("lp21", "LP2/1", "zolp_dand2la_1", early=True,  fast=True),
}


def style_of(name):
    if isinstance(name, Style) and STYLES.get(name.name) == name:
        return name
    if not isinstance(name, str) or name not in STYLES:
        raise FifoError(f"unknown FIFO style {name!r}, not one of {', '.join(STYLES)}")
    return STYLES[name]


# ------------------------------------------------------------------------------
# Cells and their pins
# ------------------------------------------------------------------------------

# Pin order of each cell's schematic, power last
PINS = {
    "zolp_dand2_1":   ("A0", "A1", "B0", "B1", "PC", "Z0", "Z1"),
    "zolp_dand2la_1": ("A0", "A1", "B0", "B1", "PC", "EVALB", "Z0", "Z1"),
    "zolp_or2_1":     ("A", "B", "Y"),
    "zolp_c2_1":      ("A", "B", "Q"),
    "zolp_c2s_1":     ("A", "B", "S", "Q"),
    "zolp_c2_2":      ("A", "B", "Q"),
    "zolp_c2s_2":     ("A", "B", "S", "Q"),
    "zolp_ac2_1":     ("A", "B", "PC", "S", "Q"),
    "zolp_nand2_1":   ("A", "B", "Y"),
    "zolp_nand3_1":   ("A", "B", "C", "Y"),
    "zolp_dly4_1":    ("A", "Y"),
    "zolp_inv_1":     ("A", "Y"),
    "zolp_buf_2":     ("A", "Y"),
    "zolp_tiehi":     ("HI",),
    "zolp_tielo":     ("LO",),
}
OUTPUTS = {"Z0", "Z1", "Y", "Q", "HI", "LO"}
SUPPLIES = ("VDD", "VSS")

# Enable delay of the lookahead stages and the fast detector's C-elements,
# architecture section 4.7
ENABLE_DELAY = "zolp_dly4_1"
FAST_HALF    = "zolp_c2_2"
FAST_ROOT    = "zolp_c2s_2"


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple            # (pin, net) in the schematic's order

    def net(self, pin):
        return dict(self.pins)[pin]


def instance(name, cell, **nets):
    order = PINS[cell]
    if set(nets) != set(order):
        raise FifoError(f"{name}: pins {sorted(nets)} are not those of {cell}")
    return Instance(name, cell, tuple((pin, nets[pin]) for pin in order))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def rail(stage, bit, value):
    """Rail of a bit at the output of a stage; stage 0 is the left input."""
    return f"z{stage}_{bit}_{value}"


def done(stage):
    return f"d{stage}"


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def stage(style, number):
    """Instances of one stage of a FIFO."""
    style = style_of(style)
    if not 1 <= number <= STAGES:
        raise FifoError(f"stage {number} is outside 1 to {STAGES}")
    n, high, low = number, f"hi{number}", f"lo{number}"
    parts = [instance(f"tiehi{n}", "zolp_tiehi", HI=high),
             instance(f"tielo{n}", "zolp_tielo", LO=low)]

    # Gates, operand A the constant 1
    for bit in range(BITS):
        nets = dict(A0=low, A1=high, B0=rail(n - 1, bit, 0), B1=rail(n - 1, bit, 1), PC=done(n + 1),
                    Z0=rail(n, bit, 0), Z1=rail(n, bit, 1))
        if style.lookahead:
            nets["EVALB"] = f"evalb{n}"
        parts.append(instance(f"gate{n}_{bit}", style.gate, **nets))

    # EVALB(N) = NAND(D(N+2) delayed, D(N+2), RESETB), so that EVALB falls
    # late and rises at once. The delayed copy arrives last, so it takes the
    # NMOS next to the output.
    if style.lookahead:
        parts.append(instance(f"delay{n}", ENABLE_DELAY, A=done(n + 2), Y=f"late{n}"))
        parts.append(instance(f"nand{n}", "zolp_nand3_1", A=f"late{n}", B=done(n + 2), C="resetb", Y=f"evalb{n}"))

    # Completion detector, on the outputs or on the inputs
    seen = n - 1 if style.early else n
    for bit in range(BITS):
        parts.append(instance(f"or{n}_{bit}", "zolp_or2_1", A=rail(seen, bit, 0), B=rail(seen, bit, 1),
                              Y=f"any{n}_{bit}"))
    # A fast detector falls faster than it rises, so that it lengthens the
    # short spacer of early evaluation
    half_cell = FAST_HALF if style.fast else "zolp_c2_1"
    for half in range(BITS // 2):
        parts.append(instance(f"ce{n}_{half}", half_cell, A=f"any{n}_{2 * half}", B=f"any{n}_{2 * half + 1}",
                              Q=f"half{n}_{half}"))
    if style.early:
        parts.append(instance(f"root{n}", "zolp_ac2_1", A=f"half{n}_0", B=f"half{n}_1", PC=done(n + 1),
                              S="reset_set", Q=done(n)))
    else:
        parts.append(instance(f"root{n}", FAST_ROOT if style.fast else "zolp_c2s_1", A=f"half{n}_0",
                              B=f"half{n}_1", S="reset_set", Q=done(n)))
    return parts


def stage_counts(style):
    """Cells of one stage with their numbers of instances."""
    return cell_counts(stage(style, 1))


def cell_counts(parts):
    counts = {}
    for part in parts:
        counts[part.cell] = counts.get(part.cell, 0) + 1
    return counts


# ------------------------------------------------------------------------------
# FIFO
# ------------------------------------------------------------------------------

def ports(style):
    """(net, direction) of a FIFO's ports, in order."""
    style = style_of(style)
    found = [("RESET", "input")]
    found += [(rail(0, bit, value), "input") for bit in range(BITS) for value in RAILS]
    found += [(rail(STAGES, bit, value), "output") for bit in range(BITS) for value in RAILS]
    found += [(done(1), "output"), (done(2), "output"), (done(STAGES + 1), "input")]
    if style.lookahead:
        found.append((done(STAGES + 2), "input"))
    return found


def fifo(style):
    """Instances of a whole FIFO with its RESET and RESETB buffers."""
    style = style_of(style)
    parts = [instance("reset_buffer", "zolp_buf_2", A="RESET", Y="reset_set")]
    if style.lookahead:
        parts.append(instance("resetb_inverter", "zolp_inv_1", A="RESET", Y="resetb"))
    for number in range(1, STAGES + 1):
        parts += stage(style, number)
    check(style, parts)
    return parts


def check(style, parts):
    """Every net of a FIFO driven once and read, every input driven."""
    check_nets(ports(style), parts)


def check_nets(port_list, parts):
    """Every net driven once and read, every input driven."""
    drivers, readers = {}, {}
    for name, direction in port_list:
        (drivers if direction == "input" else readers).setdefault(name, []).append("port")
    names = set()
    for part in parts:
        if part.name in names:
            raise FifoError(f"instance {part.name} appears twice")
        names.add(part.name)
        for pin, net in part.pins:
            (drivers if pin in OUTPUTS else readers).setdefault(net, []).append(f"{part.name}.{pin}")
    for net, where in drivers.items():
        if len(where) > 1:
            raise FifoError(f"net {net} has {len(where)} drivers: {', '.join(where)}")
        if net not in readers:
            raise FifoError(f"net {net} is driven by {where[0]} and read by nothing")
    undriven = sorted(set(readers) - set(drivers))
    if undriven:
        raise FifoError(f"nets read but not driven: {', '.join(undriven)}")
