# ------------------------------------------------------------------------------
# area.py  Template floors of cell width and stage area
# ------------------------------------------------------------------------------

import ast
import pathlib
import sys
import tomllib
from numbers import Real

from zolp import rules, template

# One NMOS row, in microns
CONTACTED_GAP = rules.CNT_F + rules.CNT_A + rules.CNT_F    # 0.38, contact between gates
SERIES_GAP    = rules.GAT_B1                               # 0.25, bare node between gates
ROW_END       = rules.CNT_C + rules.CNT_A + rules.CNT_F    # 0.34, contacted row end
SIDE          = template.ACTIV_INSET                       # 0.155, each side edge


def nanometres(value):
    return round(value * 1000)


def nmos_lengths(devices):
    """Gate lengths of a device list's NMOS, after checking every device."""
    if not isinstance(devices, (list, tuple)) or not devices:
        raise rules.RuleError("a device list holds at least one (kind, gate net, W, L)")
    lengths = []
    for index, device in enumerate(devices):
        if not isinstance(device, (list, tuple)) or len(device) != 4:
            raise rules.RuleError(f"device {index} is {device!r}, not a (kind, gate net, W, L)")
        kind, net, width, length = device
        if not isinstance(net, str) or not net:
            raise rules.RuleError(f"device {index} has no gate net")
        if not all(isinstance(value, Real) and not isinstance(value, bool) for value in (width, length)):
            raise rules.RuleError(f"device {index} has W = {width!r} and L = {length!r}, not numbers")
        if kind == "n":
            template.check_nmos(width, length)
            lengths.append(length)
        elif kind == "p":
            template.check_pmos(width, length)
        else:
            raise rules.RuleError(f"device {index} kind {kind!r} is neither n nor p")
    if not lengths:
        raise rules.RuleError("a device list without NMOS sets no floor in the NMOS band")
    return lengths


def floor_width(devices, series=0):
    """Least width of a cell whose NMOS all sit in one row of the band, um.

    Each gate takes its length, neighbours stand one contacted gap apart
    (Cnt.f + Cnt.a + Cnt.f, 0.38 um), both row ends hold a contact
    (Cnt.c + Cnt.a + Cnt.f, 0.34 um), and the Activ keeps 0.155 um from
    each side edge. The sum is rounded up to whole sites.

    Uncontacted series gates could lower the floor, because a bare node
    between two gates of a stack needs only Gat.b1 (0.25 um). series is the
    number of such neighbour pairs; 0 takes every gap as contacted."""
    lengths = nmos_lengths(devices)
    gaps = len(lengths) - 1
    if isinstance(series, bool) or not isinstance(series, int) or not 0 <= series <= gaps:
        raise rules.RuleError(f"{series!r} series pairs in a row of {len(lengths)} NMOS")

    # Row and side keep-outs
    width = (2 * nanometres(SIDE) + 2 * nanometres(ROW_END) + sum(nanometres(length) for length in lengths)
             + (gaps - series) * nanometres(CONTACTED_GAP) + series * nanometres(SERIES_GAP))

    # Whole sites
    site = nanometres(template.SITE_WIDTH)
    return -(-width // site) * site / 1000


def floor_area(devices, series=0):
    """Floor of a cell's area, um2."""
    return round(floor_width(devices, series) * template.ROW_HEIGHT, 6)


def bit_stage_floor(counts, devices, bits=4):
    """Floor of one pipeline stage's cell area per bit, um2.

    counts gives each cell of the stage with its number of instances,
    devices gives each cell's device list."""
    missing = sorted(set(counts) - set(devices))
    if missing:
        raise rules.RuleError(f"no device list for {', '.join(missing)}")
    return sum(count * floor_area(devices[name]) for name, count in counts.items()) / bits


# ------------------------------------------------------------------------------
# Drawn area per bit-stage
# ------------------------------------------------------------------------------

def bit_stage_area(counts, sizes, bits=4):
    """Cell area of one stage per bit from LEF sizes, um2.

    counts gives each cell of the stage with its number of instances, sizes
    each cell's (width, height) in um."""
    missing = sorted(set(counts) - set(sizes))
    if missing:
        raise rules.RuleError(f"no LEF size for {', '.join(missing)}")
    total = 0.0
    for name, count in counts.items():
        width, height = sizes[name]
        if not all(isinstance(value, Real) and value > 0 for value in (width, height)):
            raise rules.RuleError(f"{name} has size {width!r} by {height!r}, not two positive numbers")
        total += count * width * height
    return total / bits


def style_areas(lef_folder="lef"):
    """{style: um2 per bit-stage} of every FIFO style, from its netlist and the committed LEF.

    The FIFO's RESET buffer and RESETB inverter count a tenth to each
    stage, the block's output buffers to none."""
    from zolp import fifo, lef

    found = {}
    for style in fifo.STYLES.values():
        counts = {name: count / fifo.STAGES for name, count in fifo.cell_counts(fifo.fifo(style)).items()}
        sizes = {name: lef.size(pathlib.Path(lef_folder) / f"{name}.lef") for name in counts}
        found[style.name] = bit_stage_area(counts, sizes, fifo.BITS)
    return found


# ------------------------------------------------------------------------------
# Locked area goals
# ------------------------------------------------------------------------------

LIMITS      = pathlib.Path("signoff/zolp.limits.toml")
GOAL_SUFFIX = "_um2_per_bit_stage"
AREA_FIGURE = "area_um2"


def area_goals(path=LIMITS):
    """{style: (formula, max)} of the locked per-bit-stage area goals."""
    try:
        with open(path, "rb") as stream:
            goals = tomllib.load(stream).get("goal", [])
    except tomllib.TOMLDecodeError as error:
        raise rules.RuleError(f"{path}: {error}") from None
    if not isinstance(goals, list) or not all(isinstance(goal, dict) for goal in goals):
        raise rules.RuleError(f"{path}: goal is not a list of tables")
    found = {}
    for goal in goals:
        figure = goal.get("figure")
        if not isinstance(figure, str) or not figure.endswith(GOAL_SUFFIX):
            continue
        style = figure[:-len(GOAL_SUFFIX)]
        if style in found:
            raise rules.RuleError(f"{path} holds the goal {figure} twice")
        formula, bound = goal.get("value"), goal.get("max")
        if not isinstance(formula, str) or not formula.strip():
            raise rules.RuleError(f"{path}: goal {figure} has no formula")
        if isinstance(bound, bool) or not isinstance(bound, Real):
            raise rules.RuleError(f"{path}: goal {figure} has max {bound!r}, not a number")
        found[style] = (formula, float(bound))
    return found


def linear(node, formula):
    """(constant, {cell: coefficient}) of one node of an area formula."""
    if isinstance(node, ast.Constant) and isinstance(node.value, Real) and not isinstance(node.value, bool):
        return float(node.value), {}
    if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name):
        if node.attr != AREA_FIGURE:
            raise rules.RuleError(f"{formula!r} reads {node.value.id}.{node.attr}, not a cell's {AREA_FIGURE}")
        return 0.0, {node.value.id: 1.0}
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        constant, terms = linear(node.operand, formula)
        return -constant, {cell: -value for cell, value in terms.items()}
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        (left, left_terms), (right, right_terms) = linear(node.left, formula), linear(node.right, formula)
        sign = 1 if isinstance(node.op, ast.Add) else -1
        terms = dict(left_terms)
        for cell, value in right_terms.items():
            terms[cell] = terms.get(cell, 0.0) + sign * value
        return left + sign * right, terms
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Mult, ast.Div)):
        (left, left_terms), (right, right_terms) = linear(node.left, formula), linear(node.right, formula)
        if right_terms and (left_terms or isinstance(node.op, ast.Div)):
            raise rules.RuleError(f"{formula!r} is not linear in the cells' areas")
        if right_terms:
            left, left_terms, right = right, right_terms, left
        if isinstance(node.op, ast.Div):
            if right == 0:
                raise rules.RuleError(f"{formula!r} divides by zero")
            right = 1 / right
        return left * right, {cell: value * right for cell, value in left_terms.items()}
    raise rules.RuleError(f"{formula!r} holds {ast.unparse(node)!r}, not a sum of cell areas")


def formula_counts(formula):
    """{cell: instances per bit-stage} that a linear area formula counts."""
    try:
        tree = ast.parse(formula, mode="eval")
    except SyntaxError:
        raise rules.RuleError(f"{formula!r} is not a formula") from None
    constant, terms = linear(tree.body, formula)
    if abs(constant) > 1e-12:
        raise rules.RuleError(f"{formula!r} adds {constant:g} um2 that no cell accounts for")
    return {cell: value for cell, value in terms.items() if value != 0}


def stage_shares():
    """{style: {cell: instances per bit-stage}} of the generated FIFOs, shared cells counted a tenth."""
    from zolp import fifo

    return {style.name: {name: count / fifo.STAGES / fifo.BITS
                         for name, count in fifo.cell_counts(fifo.fifo(style)).items()}
            for style in fifo.STYLES.values()}


def goal_mismatches(path=LIMITS):
    """Lines naming each count where a locked goal's formula and the generated stage differ."""
    from zolp.fifo import BITS

    goals, shares = area_goals(path), stage_shares()
    found = [f"{path} has no area goal for {style}" for style in shares if style not in goals]
    found += [f"{path} has an area goal for {style}, which the generator does not build"
              for style in goals if style not in shares]
    for style in sorted(set(goals) & set(shares)):
        counted, built = formula_counts(goals[style][0]), shares[style]
        for cell in sorted(set(counted) | set(built)):
            locked, generated = counted.get(cell, 0.0), built.get(cell, 0.0)
            if abs(locked - generated) > 1e-9:
                found.append(f"{style}: the goal counts {locked * BITS:g} {cell} a stage, the generator "
                             f"builds {generated * BITS:g}")
    return found


def main():
    try:
        areas = style_areas()
    except (OSError, ValueError) as error:
        print(f"zolp.area: {error}", file=sys.stderr)
        return 1
    for name, value in areas.items():
        print(f"{name}_um2_per_bit_stage = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
