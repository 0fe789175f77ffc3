# ------------------------------------------------------------------------------
# test_area.py  Area floors, locked area goals and the generated stages
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from conftest import fresh_layout
from zolp import area, fifo, lef, rules, template
from zolp.cells import CELLS
from zolp.pcells.mos import Finger, Terminal, row_width


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

# Cells of one stage over four bits, from the FIFO generator
STAGES = {style.title: fifo.stage_counts(style.name) for style in fifo.STYLES.values()}

# Targets of the locked area goals, um2 per bit-stage
GOALS   = area.area_goals()
TARGETS = {style.title: GOALS[style.name][1] for style in fifo.STYLES.values()}


# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

DRAWN = {}


def devices_of(name):
    """A drawn cell's device list, drawn once."""
    if name not in CELLS:
        pytest.fail(f"{name} is not in zolp.cells.CELLS, so its floor is unknown")
    if name not in DRAWN:
        DRAWN[name] = CELLS[name](fresh_layout()).devices
    return DRAWN[name]


def nmos_count(devices):
    return sum(1 for device in devices if device[0] == "n")


# ------------------------------------------------------------------------------
# Targets against the floors (design review, finding R9)
# ------------------------------------------------------------------------------

# Listed miss: with the spacer-capture fix of the architecture's section 4.7
# the lookahead stages' floors lie above their targets (signoff/pending)
ABOVE_TARGET = pytest.mark.xfail(strict=True, reason="listed miss: the lookahead stages with zolp_nand3_1, "
                                                     "zolp_dly4_1 and zolp_c2_2 have floors above their targets")


@pytest.mark.parametrize("style", [pytest.param(style, marks=ABOVE_TARGET) if style in ("LP3/1", "LP2/1") else style
                                   for style in STAGES])
def test_target_not_below_floor(style):
    counts = STAGES[style]
    lists = {name: devices_of(name) for name in counts}
    floor = area.bit_stage_floor(counts, lists)
    cells = ", ".join(f"{count} x {name} {area.floor_width(lists[name]):.2f} um" for name, count in counts.items())
    assert TARGETS[style] >= floor, (f"{style} target {TARGETS[style]} um2 lies below the floor "
                                     f"{floor:.2f} um2 per bit-stage ({cells})")


def test_lookahead_twin_one_nmos_more():
    gate = devices_of("zolp_dand2_1")
    twin = devices_of("zolp_dand2la_1")
    assert nmos_count(twin) == nmos_count(gate) + 1
    assert [device for device in twin if device[1] != "EVALB"] == [tuple(device) for device in gate]


# Only taps and fills hold no NMOS and have no floor
@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_cell_not_below_floor(name):
    cell = CELLS[name](fresh_layout())
    if not nmos_count(cell.devices):
        assert cell.kind in ("CORE WELLTAP", "CORE SPACER"), f"{name} has no NMOS"
        return
    assert cell.width >= area.floor_width(cell.devices) - 1e-9


# ------------------------------------------------------------------------------
# Floor function
# ------------------------------------------------------------------------------

def nmos(*lengths, width=1.00):
    return [("n", f"G{index}", width, length) for index, length in enumerate(lengths)]


@pytest.mark.parametrize("devices, width", [
    (nmos(0.45),                      1.44),      # 1.44 um, exactly three sites
    (nmos(0.455),                     1.92),      # 1.445 um, just past the third site
    (nmos(0.45, 0.45, 0.45),          3.36),      # 3.10 um
    (nmos(0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.45, 0.60, 0.60), 9.60),   # 9.21 um
], ids=["on-boundary", "past-boundary", "three", "ten-with-keepers"])
def test_floor_width(devices, width):
    assert area.floor_width(devices) == pytest.approx(width, abs=1e-9)
    assert area.floor_area(devices) == pytest.approx(width * template.ROW_HEIGHT, abs=1e-6)


def test_floor_just_past_boundary():
    sites = 4
    length = sites * template.SITE_WIDTH - 2 * area.SIDE - 2 * area.ROW_END      # one gate filling four sites
    assert area.floor_width(nmos(round(length, 3))) == pytest.approx(1.92)
    assert area.floor_width(nmos(round(length + rules.GRID, 3))) == pytest.approx(2.40)


# Order and kind of devices
UNEQUAL = [("n", "X", 1.00, 0.45), ("n", "K", 0.30, 0.60), ("p", "X", 1.50, 0.40), ("n", "A", 0.60, 0.90)]


@pytest.mark.parametrize("devices", [UNEQUAL, UNEQUAL[::-1], UNEQUAL[2:] + UNEQUAL[:2]],
                         ids=["forward", "reverse", "pmos-first"])
def test_floor_ignores_order(devices):
    assert area.floor_width(devices) == pytest.approx(area.floor_width(UNEQUAL))
    assert area.floor_width(devices) == pytest.approx(3.84)                     # 3.70 um


@pytest.mark.parametrize("shorter, longer", [
    (nmos(0.45), nmos(0.45, 0.60)),
    (nmos(0.60), nmos(0.60, 0.45)),
    (nmos(0.45, 0.45, 0.45), nmos(0.45, 0.45, 0.45) + [("p", "G", 1.50, 0.40)] * 3),
], ids=["longer-appended", "shorter-appended", "pmos-only-added"])
def test_floor_never_falls_with_more_devices(shorter, longer):
    assert area.floor_width(longer) >= area.floor_width(shorter)
    assert area.floor_width(longer[::-1]) == pytest.approx(area.floor_width(longer))


# Series pairs
@pytest.mark.parametrize("series, width", [(0, 3.36), (1, 3.36), (2, 2.88)])    # 3.10, 2.97, 2.84 um
def test_floor_with_series_pairs(series, width):
    assert area.floor_width(nmos(0.45, 0.45, 0.45), series) == pytest.approx(width)


@pytest.mark.parametrize("series", [-1, 3, 1.0, True, None])
def test_series_pairs_out_of_range(series):
    with pytest.raises(rules.RuleError, match="series pairs in a row of 3 NMOS"):
        area.floor_width(nmos(0.45, 0.45, 0.45), series)


# The floor agrees with a packed PCell row
@pytest.mark.parametrize("lengths, contacted", [
    ((0.45,),                  []),
    ((0.45, 0.60, 0.45),       [True, True]),
    ((0.45, 0.45, 0.45, 0.90), [False, True, False]),
], ids=["one", "contacted", "series"])
def test_floor_matches_packed_row(lengths, contacted):
    items = [Terminal("S")]
    for index, length in enumerate(lengths):
        middle = index < len(contacted)
        items += [Finger(f"G{index}", 1.00, length), Terminal(f"M{index}", contacted=contacted[index] if middle else True)]
    packed = row_width(items) + 2 * template.ACTIV_INSET
    sites = math.ceil(round(packed / template.SITE_WIDTH, 6))
    floor = area.floor_width(nmos(*lengths), contacted.count(False))
    assert floor == pytest.approx(sites * template.SITE_WIDTH)


# Empty and garbled lists
@pytest.mark.parametrize("devices, rule", [
    ([],                                          "at least one"),
    (None,                                        "at least one"),
    ("n G 1.00 0.45",                             "at least one"),
    ([("n", "G", 1.00)],                          "not a \\(kind, gate net, W, L\\)"),
    ([("n", "G", 1.00, 0.45, "extra")],           "not a \\(kind, gate net, W, L\\)"),
    (["nmos"],                                    "not a \\(kind, gate net, W, L\\)"),
    ([("x", "G", 1.00, 0.45)],                    "neither n nor p"),
    ([("N", "G", 1.00, 0.45)],                    "neither n nor p"),
    ([("n", "", 1.00, 0.45)],                     "no gate net"),
    ([("n", None, 1.00, 0.45)],                   "no gate net"),
    ([("n", "G", "1.00", 0.45)],                  "not numbers"),
    ([("n", "G", 1.00, True)],                    "not numbers"),
    ([("n", "G", 1.005, 0.45)],                   "above the NMOS band"),
    ([("n", "G", 1.00, 0.445)],                   "under Gat.a3"),
    ([("p", "G", 1.50, 0.395), ("n", "G", 1.00, 0.45)], "under Gat.a4"),
    ([("n", "G", 0.503, 0.45)],                   "manufacturing grid"),
    ([("p", "G", 1.50, 0.40)],                    "without NMOS"),
], ids=["empty", "none", "string", "three-fields", "five-fields", "bare-name", "kind-x", "kind-upper",
        "net-empty", "net-none", "width-text", "length-bool", "width-above", "nmos-short", "pmos-short",
        "off-grid", "pmos-only"])
def test_garbled_device_list(devices, rule):
    with pytest.raises(rules.RuleError, match=rule):
        area.floor_width(devices)


def test_stage_without_device_list():
    with pytest.raises(rules.RuleError, match="no device list for zolp_c2_1"):
        area.bit_stage_floor({"zolp_inv_1": 1, "zolp_c2_1": 1}, {"zolp_inv_1": nmos(0.45)})


def test_bit_stage_floor():
    lists = {"one": nmos(0.45), "three": nmos(0.45, 0.45, 0.45)}
    expected = (2 * 1.44 + 1 * 3.36) * template.ROW_HEIGHT / 4
    assert area.bit_stage_floor({"one": 2, "three": 1}, lists) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Drawn area per bit-stage, the area study
# ------------------------------------------------------------------------------

def test_ps0_area_by_hand():
    # Four gates, four OR2, two zolp_c2_2, the zolp_c2s_2 root, two ties, a
    # tenth of the RESET buffer, LEF widths in um over one 5.04 um row
    widths = 4 * 9.60 + 4 * 3.36 + 2 * 5.76 + 9.12 + 1.44 + 1.44 + 3.36 / 10
    assert area.style_areas()["ps0"] == pytest.approx(widths * 5.04 / 4, abs=1e-6)


def test_bit_stage_area():
    sizes = {"small": (1.44, 5.04), "large": (9.60, 5.04)}
    assert area.bit_stage_area({"small": 2, "large": 0.5}, sizes) == pytest.approx((2 * 1.44 + 4.80) * 5.04 / 4)


def test_bit_stage_area_without_size_fails():
    with pytest.raises(rules.RuleError, match="no LEF size for large"):
        area.bit_stage_area({"small": 1, "large": 1}, {"small": (1.44, 5.04)})


@pytest.mark.parametrize("size", [(0, 5.04), (1.44, -5.04), ("1.44", 5.04)], ids=["zero", "negative", "text"])
def test_bit_stage_area_garbled_size_fails(size):
    with pytest.raises(rules.RuleError, match="not two positive numbers"):
        area.bit_stage_area({"cell": 1}, {"cell": size})


def test_style_areas_without_lef_fail(tmp_path):
    with pytest.raises(OSError):
        area.style_areas(tmp_path)


def test_style_areas_garbled_lef_fails(tmp_path):
    for name in fifo.PINS:
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY ;\nEND {name}\n")
    with pytest.raises(ValueError, match="0 SIZE lines"):
        area.style_areas(tmp_path)


# ------------------------------------------------------------------------------
# Locked area goals against the generated stages
# ------------------------------------------------------------------------------

def test_targets_as_planned():
    assert TARGETS == {"PS0": 95, "LP3/1": 100, "LP2/2": 97, "LP2/1": 102}


# Listed miss: the locked PS0, LP3/1 and LP2/1 formulas count the stage
# before the spacer-capture fix of the architecture's section 4.7
# (signoff/pending)
OLD_COMPOSITION = pytest.mark.xfail(strict=True, reason="listed miss: the locked PS0, LP3/1 and LP2/1 area "
                                                        "formulas count zolp_c2_1 and zolp_nand2_1, the stages "
                                                        "build zolp_c2_2, zolp_nand3_1 and zolp_dly4_1")


@OLD_COMPOSITION
def test_goal_counts_match_generator():
    assert area.goal_mismatches() == []


# The miss above leaves LP2/2 alone
def test_goal_counts_match_generator_for_lp22():
    assert [line for line in area.goal_mismatches() if not line.startswith(("ps0:", "lp31:", "lp21:"))] == []


def test_goal_counts_by_hand():
    # Four gates, four OR2, two C-elements and the root a stage, a tenth of
    # the RESET buffer and RESETB inverter, over four bits
    expected = {"zolp_dand2la_1": 1, "zolp_or2_1": 1, "zolp_c2_1": 0.5, "zolp_ac2_1": 0.25, "zolp_tiehi": 0.25,
                "zolp_tielo": 0.25, "zolp_nand2_1": 0.25, "zolp_buf_2": 0.025, "zolp_inv_1": 0.025}
    assert area.formula_counts(GOALS["lp21"][0]) == pytest.approx(expected)


# The goal's formula over LEF sizes gives what the study reports
@pytest.mark.parametrize("style", [style if style == "lp22" else pytest.param(style, marks=OLD_COMPOSITION)
                                   for style in fifo.STYLES])
def test_goal_formula_equals_style_area(style):
    counts = area.formula_counts(GOALS[style][0])
    sizes = {name: lef.size(pathlib.Path("lef") / f"{name}.lef") for name in counts}
    assert area.bit_stage_area(counts, sizes, bits=1) == pytest.approx(area.style_areas()[style], abs=1e-9)


# Mismatches of a changed lock beyond those of the committed one, which
# holds the listed miss above
def added_mismatches(path):
    committed = area.goal_mismatches()
    return [line for line in area.goal_mismatches(path) if line not in committed]


def changed_lock(tmp_path, old, new):
    text = area.LIMITS.read_text()
    assert text.count(old) >= 1, f"the lock holds no {old!r}"
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# One count changed in a copy of the lock, first and last goal
@pytest.mark.parametrize("old, new, line", [
    ("4 * zolp_or2_1.area_um2", "3 * zolp_or2_1.area_um2", "ps0: the goal counts 3 zolp_or2_1 a stage, the generator builds 4"),
    ("zolp_ac2_1.area_um2 + zolp_tiehi.area_um2 + zolp_tielo.area_um2 + zolp_nand2_1.area_um2",
     "zolp_ac2_1.area_um2 + zolp_tiehi.area_um2 + zolp_tielo.area_um2 + 2 * zolp_nand2_1.area_um2",
     "lp21: the goal counts 2 zolp_nand2_1 a stage, the generator builds 0"),
    ("(zolp_buf_2.area_um2 + zolp_inv_1.area_um2) / 10) / 4\"\nmax    = 100",
     "(zolp_buf_2.area_um2) / 10) / 4\"\nmax    = 100",
     "lp31: the goal counts 0 zolp_inv_1 a stage, the generator builds 0.1"),
], ids=["ps0-or2", "lp21-nand2", "lp31-resetb-dropped"])
def test_changed_count_fails(tmp_path, old, new, line):
    assert added_mismatches(changed_lock(tmp_path, old, new)) == [line]


def test_goal_for_a_cell_not_built_fails(tmp_path):
    path = changed_lock(tmp_path, "zolp_buf_2.area_um2 / 10) / 4", "zolp_buf_2.area_um2 / 10 + zolp_fill_1.area_um2) / 4")
    assert added_mismatches(path) == ["ps0: the goal counts 1 zolp_fill_1 a stage, the generator builds 0"]


def test_missing_goal_fails(tmp_path):
    path = changed_lock(tmp_path, 'figure = "lp22_um2_per_bit_stage"', 'figure = "lp22_um2_per_bit_stage_old"')
    assert area.goal_mismatches(path)[0] == f"{path} has no area goal for lp22"


def test_goal_twice_fails(tmp_path):
    path = changed_lock(tmp_path, 'figure = "lp22_um2_per_bit_stage"', 'figure = "ps0_um2_per_bit_stage"')
    with pytest.raises(rules.RuleError, match="holds the goal ps0_um2_per_bit_stage twice"):
        area.goal_mismatches(path)


def test_garbled_lock_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[goal]\nfigure = 1\n")
    with pytest.raises(rules.RuleError, match="limits.toml"):
        area.area_goals(path)


def test_missing_lock_fails(tmp_path):
    with pytest.raises(OSError):
        area.area_goals(tmp_path / "limits.toml")


@pytest.mark.parametrize("formula, counts", [
    ("(4 * a.area_um2 + b.area_um2) / 4",    {"a": 1, "b": 0.25}),
    ("a.area_um2 * 2 - b.area_um2 / 2",      {"a": 2, "b": -0.5}),
    ("-(a.area_um2 - a.area_um2) + c.area_um2", {"c": 1}),
], ids=["sum", "product-right", "cancelled"])
def test_formula_counts(formula, counts):
    assert area.formula_counts(formula) == pytest.approx(counts)


@pytest.mark.parametrize("formula, message", [
    ("(4 * a.area_um2 + ",              "not a formula"),
    ("a.width_um + b.area_um2",          "reads a.width_um"),
    ("a.area_um2 * b.area_um2",          "not linear"),
    ("4 / a.area_um2",                   "not linear"),
    ("a.area_um2 / 0",                   "divides by zero"),
    ("a.area_um2 + 1",                   "adds 1 um2"),
    ("max(a.area_um2, b.area_um2)",      "not a sum of cell areas"),
    ("a.area_um2 ** 2",                  "not a sum of cell areas"),
    ("area_um2",                         "not a sum of cell areas"),
    ("True * a.area_um2",                "not a sum of cell areas"),
], ids=["cut", "other-figure", "product", "inverse", "zero", "offset", "call", "power", "bare-name", "boolean"])
def test_garbled_formula_fails(formula, message):
    with pytest.raises(rules.RuleError, match=message):
        area.formula_counts(formula)
