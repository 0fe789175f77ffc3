# ------------------------------------------------------------------------------
# test_characterise.py  Characteriser figures, side states and failed runs
# ------------------------------------------------------------------------------

import itertools
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np
import pytest

from zolp.characterise import CharacteriseError, cells, corners, deck, grid, measure, ngspice, plan, screen, sweeps

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
INVERTER  = ROOT / "build" / "extracted" / "zolp_inv_1.spice"
TYPICAL   = ROOT / "lib" / "zolp_tt_3p30V_27C.lib"
TT        = corners.Corner("tt", "tt", 3.3, 27.0)


def need(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make lib first")


# ------------------------------------------------------------------------------
# Measurement of one transient
# ------------------------------------------------------------------------------

def ramps(delay, slew, vdd=3.3, settle=True):
    """An input rising at 1 ns and an output falling delay later, both straight ramps."""
    time = np.linspace(0, 4, 4001)
    full = slew / (grid.SLEW_UPPER - grid.SLEW_LOWER)
    rising = np.clip((time - 1 + 0.05) / 0.1, 0, 1) * vdd
    falling = (1 - np.clip((time - 1 - delay + full / 2) / full, 0, 1)) * vdd
    if not settle:
        falling = np.maximum(falling, 0.5)
    current = np.where((time > 1) & (time < 1.1), -1.0, 0.0)
    return {"time": time, "in": rising, "out": falling, "ivdd": current, "iin": current / 10}


def test_point_reads_known_ramps():
    found = measure.point(ramps(0.12, 0.3), 3.3, 0.9, True, False)
    assert found.delay == pytest.approx(0.12, abs=1e-4)
    assert found.slew == pytest.approx(0.3, abs=1e-4)
    assert found.energy == pytest.approx(3.3 * 0.1, rel=0.02)
    assert found.charge == pytest.approx(0.01, rel=0.02)


def test_point_refuses_unsettled_output():
    with pytest.raises(ValueError, match="not settled"):
        measure.point(ramps(0.12, 0.3, settle=False), 3.3, 0.9, True, False)


def test_point_refuses_wrong_edge():
    with pytest.raises(ValueError):
        measure.point(ramps(0.12, 0.3), 3.3, 0.9, True, True)


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

def test_dand2_arcs_and_side_states():
    found = {arc.name: (arc.sense, len(arc.states)) for arc in cells.arcs(cells.MODELS["zolp_dand2_1"])}
    assert found == {
        "A0-Z0.rise": ("positive_unate", 4),  "B0-Z0.rise": ("positive_unate", 4),
        "PC-Z0.rise": ("negative_unate", 5),  "PC-Z0.fall": ("negative_unate", 17),
        "A1-Z1.rise": ("positive_unate", 2),  "B1-Z1.rise": ("positive_unate", 2),
        "PC-Z1.rise": ("negative_unate", 1),  "PC-Z1.fall": ("negative_unate", 13),
    }


def test_dand2_holds_after_spacer():
    model = cells.MODELS["zolp_dand2_1"]
    order = model.inputs
    vector = lambda **levels: tuple(levels.get(pin, 0) for pin in order)
    stored = model.step(vector(A1=1, B1=1), (0, 0))
    assert model.shown((vector(A1=1, B1=1), stored))["Z1"] == 1
    stored = model.step(vector(A1=1), stored)
    assert model.shown((vector(A1=1), stored))["Z1"] == 1
    stored = model.step(vector(A1=1, PC=1), stored)
    assert model.shown((vector(A1=1, PC=1), stored)) == {"Z0": 0, "Z1": 0}


def test_side_state_paths_start_precharged_and_end_before_the_move():
    model = cells.MODELS["zolp_dand2_1"]
    for arc in cells.arcs(model):
        for change in arc.states:
            assert change.path[0][order(model, "PC")] == 1
            assert change.path[-1] == change.before[0]
            assert model.allowed(change.after[0])


def order(model, pin):
    return model.inputs.index(pin)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_takes_the_larger_in_either_order(first, second):
    one, other = np.full((2, 3), first), np.full((2, 3), second)
    other[0, 0] = 0.5
    values, chosen = sweeps.worst([one, other])
    assert values[1, 2] == max(first, second)
    assert values[0, 0] == first
    assert chosen[1, 2] == (0 if first > second else 1)


def fake_results(model, arcs, corner, slow, states):
    """Results of every run of a cell, with the given arc's states at these delays."""
    found = {}
    shape = (len(grid.SLEWS), len(grid.loads(model.drive)))
    for arc in arcs:
        for state in range(len(arc.states)):
            delay = states[state] if arc.name == slow else 0.1
            found["sweep", corner.name, model.name, arc.name, state] = {
                at: measure.Point(delay, 2 * delay, 0.05, 0.01) for at in np.ndindex(shape)}
    found["leakage", corner.name, model.name] = {at: 1e-12 for at in range(len(cells.rests(model)))}
    return found


@pytest.mark.parametrize("states", [(0.2, 0.3), (0.3, 0.2)])
def test_liberty_cell_takes_slowest_side_state(states):
    model = cells.MODELS["zolp_dand2_1"]
    work = plan.Plan([TT], ROOT / "build" / "extracted", ROOT / "lef", models={model.name: model}, physical=())
    results = fake_results(model, work.arcs[model.name], TT, "B1-Z1.rise", states)
    cell = work.cell(TT, model.name, results)
    timing = next(timing for output in cell.outputs if output.name == "Z1" for timing in output.timing if timing.related == "B1")
    assert (timing.delay["rise"].values == 0.3).all()
    assert (timing.slew["rise"].values == 0.6).all()


# ------------------------------------------------------------------------------
# Screen of the side states
# ------------------------------------------------------------------------------

CENTRE = (3, 3)


def screened(delays, slews=None):
    """Screening results of side states at one point, by their delays and slews in ns."""
    slews = slews or [2 * delay for delay in delays]
    return [{CENTRE: measure.Point(delay, slew, 0.05, 0.01)} for delay, slew in zip(delays, slews)]


def test_screen_points_are_the_corners_and_centre():
    assert screen.points(grid.SLEWS, grid.loads(1)) == [(0, 0), (0, 6), (3, 3), (6, 0), (6, 6)]


@pytest.mark.parametrize("field", ["delay", "slew"])
@pytest.mark.parametrize("slowest, margin", [(0.4, 0.012), (0.04, 0.002)], ids=["relative", "absolute"])
def test_screen_keeps_the_margin_and_drops_past_it(field, slowest, margin):
    within, past = slowest - margin * (1 - 1e-6), slowest - margin * (1 + 1e-6)
    values, other = [past, slowest, within, 0.5 * slowest], [0.01, 0.1, 0.01, 0.01]
    found = screened(values, other) if field == "delay" else screened(other, values)
    assert screen.margin(slowest) == pytest.approx(margin)
    assert screen.kept(found, [CENTRE]) == [1, 2]


@pytest.mark.parametrize("delays", [(0.2, 0.3), (0.3, 0.2)])
def test_screen_keeps_the_slower_in_either_order(delays):
    assert screen.kept(screened(delays), [CENTRE]) == [delays.index(0.3)]


@pytest.mark.parametrize("delays", [(0.3, 0.2985, 0.299), (0.2985, 0.299, 0.3)])
def test_screen_keeps_the_slowest_alone_where_states_are_alike(delays):
    assert screen.kept(screened(delays), [CENTRE]) == [delays.index(0.3)]


def test_screen_keeps_ties_where_states_are_alike():
    slowest = 0.3
    delays = (slowest, slowest - screen.TIE * (1 - 1e-6), slowest - screen.TIE * (1 + 1e-6), 0.299)
    assert screen.kept(screened(delays), [CENTRE]) == [0, 1]


def test_screen_keeps_a_state_slowest_at_one_point_in_slew_alone():
    found = screened([0.3, 0.2])
    found[0][0, 0] = measure.Point(0.1, 0.1, 0.05, 0.01)
    found[1][0, 0] = measure.Point(0.05, 0.5, 0.05, 0.01)
    assert screen.kept(found, [(0, 0), CENTRE]) == [0, 1]


def twin_screens(offset, field="delay", point=CENTRE):
    """Two states alike at the corners and centre, the second off by offset ns in one field at one point."""
    at = screen.points(grid.SLEWS, grid.loads(1))
    found = [{place: measure.Point(0.3, 0.6, 0.05, 0.01) for place in at} for _ in range(2)]
    moved = found[1][point]
    found[1][point] = measure.Point(**{**moved.__dict__, field: getattr(moved, field) + offset})
    return found, at


@pytest.mark.parametrize("field", screen.FIELDS)
@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "quicker"])
def test_twins_within_the_tie_are_one_group_led_by_the_slower(field, sign):
    found, at = twin_screens(sign * screen.TIE * (1 - 1e-6), field, (6, 0))
    assert screen.twins(found, at, [0, 1]) == [(1, 0) if sign > 0 else (0, 1)]


@pytest.mark.parametrize("field", screen.FIELDS)
@pytest.mark.parametrize("sign", [1, -1], ids=["slower", "quicker"])
def test_states_past_the_tie_at_one_point_are_no_twins(field, sign):
    found, at = twin_screens(sign * screen.TIE * (1 + 1e-6), field, (6, 0))
    assert screen.twins(found, at, [0, 1]) == ([(1,), (0,)] if sign > 0 else [(0,), (1,)])


def test_twins_join_the_first_group_they_match():
    found, at = twin_screens(0.0)
    third = {place: measure.Point(0.3 + 2.5 * screen.TIE, 0.6, 0.05, 0.01) for place in at}
    assert screen.twins([*found, third], at, [0, 1, 2]) == [(2,), (0, 1)]
    assert screen.twins([*found, third], at, [1, 2]) == [(2,), (1,)]


class ScriptedPool:
    """A pool that answers each job from a function, without ngspice."""

    def __init__(self, answer):
        self.answer, self.jobs = answer, []

    def map(self, function, jobs):
        self.jobs += jobs
        return [self.answer(job) for job in jobs]


def test_twin_takes_the_sweep_of_its_group_and_keeps_its_screen(tmp_path):
    model = cells.MODELS["zolp_dand2_1"]
    name, arc_name = model.name, "B1-Z1.rise"
    work = plan.Plan([TT], netlists(tmp_path / "extracted"), ROOT / "lef", models={name: model}, physical=())
    every = grid.points(grid.SLEWS, grid.loads(1))

    # B1 to Z1 rising: state 1 screened 0.1 ps slower than state 0, every other arc in one state
    def answer(job):
        if isinstance(job, deck.Rest):
            return {}
        if not isinstance(job, deck.Sweep):
            return {at: 1e-12 for at in range(len(work.rests[name]))}
        found = {}
        for state, points in job.states:
            slower = 0.0001 * state if job.arc.name == arc_name else 0.0
            delay = (0.2 if job.screen else 0.25) + slower
            found[state] = {point: measure.Point(delay, 0.4, 0.05, 0.01 + slower) for point in points or every}
        return found

    pool = ScriptedPool(answer)
    results = work.run(pool)
    assert work.twins[TT.name, name, arc_name] == ((1, 0),)
    swept = next(job for job in pool.jobs if isinstance(job, deck.Sweep) and not job.screen and job.arc.name == arc_name)
    assert [state for state, _ in swept.states] == [1]

    # The twin's own screen, its group's sweep elsewhere
    at = screen.points(grid.SLEWS, grid.loads(1))
    twin = results["sweep", TT.name, name, arc_name, 0]
    assert sorted(twin) == every
    assert all(twin[point].delay == 0.2 and twin[point].charge == 0.01 for point in at)
    assert all(twin[point].delay == pytest.approx(0.2501) for point in every if point not in at)
    assert "kept  2 of  2, swept  1: [s1 s0]" in work.summary()


def test_liberty_cell_leaves_out_unswept_states():
    model = cells.MODELS["zolp_dand2_1"]
    work = plan.Plan([TT], ROOT / "build" / "extracted", ROOT / "lef", models={model.name: model}, physical=())
    results = fake_results(model, work.arcs[model.name], TT, "B1-Z1.rise", (0.2, 0.3))

    # State 1 screened alone, slow at the first point only
    key = ("sweep", TT.name, model.name, "B1-Z1.rise", 1)
    results["screen", *key[1:]] = {(0, 0): measure.Point(0.3, 0.6, 0.05, 0.03)}
    del results[key]
    cell = work.cell(TT, model.name, results)
    timing = next(timing for output in cell.outputs if output.name == "Z1" for timing in output.timing if timing.related == "B1")
    assert (timing.delay["rise"].values == 0.2).all()

    # Its input charge still counts
    assert cell.inputs["B1"] > cell.inputs["A1"]


def netlists(folder, held=None):
    """Stand-in netlists of every characterised cell, a resistor on each output, or as given in cells that hold state."""
    folder.mkdir()
    for name, model in cells.MODELS.items():
        ports = " ".join((*model.inputs, *model.outputs, "VDD", "VSS"))
        body = held if model.stored and held is not None else "".join(f"r{pin} {pin} VSS 1k\n" for pin in model.outputs)
        (folder / f"{name}.spice").write_text(f".subckt {name} {ports}\n{body}.ends\n")
    return folder


FIRST_DECK  = r"zolp_\w+\.tt\.(rest|leakage)\.sp"
SCREEN_DECK = r"zolp_(dand2(la)?_1|a?c2s?_[12])\.tt\.[\w-]+\.(rise|fall)\.screen\.sp"


def test_failing_first_run_stops_the_build(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = netlists(tmp_path / "extracted", "m1 Z0 A0 VSS VSS no_such_model w=1u l=1u\n")
    run = subprocess.run([sys.executable, "-m", "zolp.characterise", "--no-extract", "--extracted", str(folder),
                          "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--corners", "tt", "--jobs", "2"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert re.search(rf"^characterise: {FIRST_DECK}: ", run.stderr, re.M), run.stderr
    assert all(re.fullmatch(FIRST_DECK, path.name) for path in tmp_path.glob("work/worker*/*.sp"))
    assert not list(tmp_path.glob("lib/*.lib"))


def stand_in_rests(monkeypatch):
    """Rest runs that return every node at 0 V, without ngspice."""
    def rest(job, model, folder):
        count = len(deck.restarted(job.netlist, job.cell, model.outputs))
        return {state: (0.0,) * count for state, _ in job.states}
    monkeypatch.setattr(sweeps, "run_rest", rest)


def test_unreadable_screening_run_stops_the_build(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stand_in_rests(monkeypatch)
    folder = netlists(tmp_path / "extracted")
    work = plan.Plan([TT], folder, ROOT / "lef", physical=())
    pool = sweeps.Workers(tmp_path / "work", 2)
    with pytest.raises(CharacteriseError, match=rf"^{SCREEN_DECK}: s\d+ at slew [\d.]+ ns and load [\d.]+ pF"):
        work.run(pool)
    decks = [path.name for path in tmp_path.glob("work/worker*/*.sp")]
    assert len(decks) <= len(work.walks()) + len(work.screens())
    assert all(re.fullmatch(rf"{FIRST_DECK}|{SCREEN_DECK}", name) for name in decks)


# ------------------------------------------------------------------------------
# State-holding cells
# ------------------------------------------------------------------------------

# Condition of each arc, as levels of the other inputs and of the state before the move
WHEN = {
    "zolp_c2_1":  {"A-Q.rise": {"B": 1, "IQ": 0}, "B-Q.rise": {"A": 1, "IQ": 0},
                   "A-Q.fall": {"B": 0, "IQ": 1}, "B-Q.fall": {"A": 0, "IQ": 1}},
    "zolp_ac2_1": {"A-Q.rise": {"B": 1, "PC": 0, "S": 0, "IQ": 0}, "B-Q.rise": {"A": 1, "PC": 0, "S": 0, "IQ": 0},
                   "PC-Q.rise": {"A": 1, "B": 1, "S": 0, "IQ": 0}, "PC-Q.fall": {"S": 0, "IQ": 1},
                   "S-Q.rise": {"IQ": 0},
                   "S-Q.fall": lambda levels: not (levels["A"] and levels["B"] and not levels["PC"])},
    "zolp_c2s_1": {"A-Q.rise": {"B": 1, "S": 0, "IQ": 0}, "B-Q.rise": {"A": 1, "S": 0, "IQ": 0},
                   "A-Q.fall": {"B": 0, "S": 0, "IQ": 1}, "B-Q.fall": {"A": 0, "S": 0, "IQ": 1},
                   "S-Q.rise": {"IQ": 0}, "S-Q.fall": lambda levels: not (levels["A"] and levels["B"])},
}
WHEN["zolp_c2_2"] = WHEN["zolp_c2_1"]
WHEN["zolp_c2s_2"] = WHEN["zolp_c2s_1"]
CELEMENTS = sorted(WHEN)


def meets(model, condition, state):
    vector, stored = state
    levels = {**model.levels(vector), **dict(zip(model.stored, stored))}
    if callable(condition):
        return condition(levels)
    return all(levels[pin] == level for pin, level in condition.items())


def moves_from(arc):
    """Level of the arc's input before its move."""
    rising = (arc.edge == "rise") == (arc.sense == "positive_unate")
    return 0 if rising else 1


def stand_in_lef(folder, name, width=4.32):
    folder.mkdir()
    (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width:.2f} BY 5.04 ;\nEND {name}\n")
    return folder


def next_level(table, levels, stored):
    """The state a Liberty statetable gives, from its first matching row."""
    inputs, node, rows = table
    for row in rows:
        words = row.replace(":", " ").split()
        if all(word == "-" or (word == "H") == bool(levels[pin]) for pin, word in zip(inputs.split(), words)):
            return {"L": 0, "H": 1, "N": stored[node]}[words[-1]]
    raise AssertionError(f"no row of {node} matches {levels}")


def test_completion_arcs_and_side_states():
    found = {name: {arc.name: (arc.sense, len(arc.states)) for arc in cells.arcs(cells.MODELS[name])}
             for name in ("zolp_or2_1", *CELEMENTS)}
    assert found == {
        "zolp_or2_1": {"A-Y.rise": ("positive_unate", 1), "A-Y.fall": ("positive_unate", 1),
                       "B-Y.rise": ("positive_unate", 1), "B-Y.fall": ("positive_unate", 1)},
        "zolp_c2_1":  {"A-Q.rise": ("positive_unate", 1), "A-Q.fall": ("positive_unate", 1),
                       "B-Q.rise": ("positive_unate", 1), "B-Q.fall": ("positive_unate", 1)},
        "zolp_c2_2":  {"A-Q.rise": ("positive_unate", 1), "A-Q.fall": ("positive_unate", 1),
                       "B-Q.rise": ("positive_unate", 1), "B-Q.fall": ("positive_unate", 1)},
        "zolp_ac2_1": {"A-Q.rise": ("positive_unate", 1), "B-Q.rise": ("positive_unate", 1),
                       "PC-Q.rise": ("negative_unate", 1), "PC-Q.fall": ("negative_unate", 4),
                       "S-Q.rise": ("positive_unate", 7), "S-Q.fall": ("positive_unate", 7)},
        "zolp_c2s_1": {"A-Q.rise": ("positive_unate", 1), "A-Q.fall": ("positive_unate", 1),
                       "B-Q.rise": ("positive_unate", 1), "B-Q.fall": ("positive_unate", 1),
                       "S-Q.rise": ("positive_unate", 3), "S-Q.fall": ("positive_unate", 3)},
        "zolp_c2s_2": {"A-Q.rise": ("positive_unate", 1), "A-Q.fall": ("positive_unate", 1),
                       "B-Q.rise": ("positive_unate", 1), "B-Q.fall": ("positive_unate", 1),
                       "S-Q.rise": ("positive_unate", 3), "S-Q.fall": ("positive_unate", 3)},
    }


# NAND3 arcs, each input with the other two high
def test_nand3_arcs_and_side_states():
    model = cells.MODELS["zolp_nand3_1"]
    found = {arc.name: arc for arc in cells.arcs(model)}
    assert {name: (arc.sense, len(arc.states)) for name, arc in found.items()} == {
        f"{pin}-Y.{edge}": ("negative_unate", 1) for pin in ("A", "B", "C") for edge in ("rise", "fall")}
    for arc in found.values():
        levels = model.levels(arc.states[0].before[0])
        assert [levels[pin] for pin in model.inputs if pin != arc.related] == [1, 1], arc.name


# Delay cell, one arc each way with no side input
def test_delay_arcs_and_side_states():
    model = cells.MODELS["zolp_dly4_1"]
    found = {arc.name: (arc.sense, len(arc.states)) for arc in cells.arcs(model)}
    assert found == {"A-Y.rise": ("positive_unate", 1), "A-Y.fall": ("positive_unate", 1)}
    assert (model.drive, model.functions) == (1, {"Y": "A"})


# Two-finger C-element, zolp_c2_1's logic at drive 1
def test_two_finger_celement_has_the_arcs_of_c2_1():
    model, single = cells.MODELS["zolp_c2_2"], cells.MODELS["zolp_c2_1"]
    assert (model.name, model.drive) == ("zolp_c2_2", 1)
    fields = ("tables", "held", "states", "stored", "functions")
    assert [getattr(model, field) for field in fields] == [getattr(single, field) for field in fields]
    assert cells.rests(model) == cells.rests(single)
    found = {arc.name: (arc.cell, arc.sense, arc.states) for arc in cells.arcs(model)}
    assert found == {arc.name: ("zolp_c2_2", arc.sense, arc.states) for arc in cells.arcs(single)}

# Two-stack C-element with set, the logic of zolp_c2s_1 at the same drive
def test_c2s_2_is_c2s_1_in_logic():
    one, two = cells.MODELS["zolp_c2s_1"], cells.MODELS["zolp_c2s_2"]
    shape = lambda model: [(arc.name, arc.sense, [change.before for change in arc.states]) for arc in cells.arcs(model)]
    assert shape(two) == shape(one)
    assert cells.rests(two) == cells.rests(one)
    assert (two.inputs, two.outputs, two.drive, two.tables, two.held, two.states) == \
           (one.inputs, one.outputs, 1, one.tables, one.held, one.states)
    for state in cells.rests(two):
        assert two.inner(state) == {node: level for node, level in one.inner(state).items() if node != "p1"}


# Seeds name nets of the extracted cell, since ngspice drops a .nodeset on
# an unknown node without a word
def unseeded(model, netlist):
    """Seeded nodes that are no net of the extracted cell."""
    need(netlist)
    nets = {net.lower() for net in deck.inner(netlist, netlist.stem)}
    return sorted({node for state in cells.rests(model) for node in model.inner(state)} - nets)


@pytest.mark.parametrize("name", sorted(name for name, model in cells.MODELS.items() if model.nodes))
def test_seeded_nodes_are_nets_of_the_extracted_cell(name):
    assert unseeded(cells.MODELS[name], ROOT / "build" / "extracted" / f"{name}.spice") == []


def test_seed_of_a_net_the_extraction_renamed_is_found():
    assert unseeded(cells.MODELS["zolp_c2s_1"], ROOT / "build" / "extracted" / "zolp_c2s_2.spice") == ["p1"]


# Set cells power up cleared, with Q at S
@pytest.mark.parametrize("name, starts", [
    ("zolp_c2_1",  [{"A": 0, "B": 0}]),
    ("zolp_c2_2",  [{"A": 0, "B": 0}]),
    ("zolp_ac2_1", [{"A": 0, "B": 0, "PC": 1, "S": 0}, {"A": 0, "B": 0, "PC": 1, "S": 1}]),
    ("zolp_c2s_1", [{"A": 0, "B": 0, "S": 0}, {"A": 0, "B": 0, "S": 1}]),
    ("zolp_c2s_2", [{"A": 0, "B": 0, "S": 0}, {"A": 0, "B": 0, "S": 1}]),
])
def test_celement_powers_up_cleared(name, starts):
    model = cells.MODELS[name]
    paths, _ = cells.explore(model)
    powered = sorted(state for state, path in paths.items() if len(path) == 1)
    assert powered == [(tuple(start[pin] for pin in model.inputs), (0,)) for start in starts]
    for state, start in zip(powered, starts):
        assert model.shown(state) == {"Q": start.get("S", 0)}
    assert all(path[0] in [state[0] for state in powered] for path in paths.values())


@pytest.mark.parametrize("name", [*CELEMENTS, "zolp_dand2_1", "zolp_dand2la_1"])
def test_statetable_rows_match_the_model(name):
    model = cells.MODELS[name]
    for vector in filter(model.allowed, itertools.product((0, 1), repeat=len(model.inputs))):
        for stored in itertools.product((0, 1), repeat=len(model.stored)):
            found = dict(zip(model.stored, model.step(vector, stored)))
            for table in model.tables:
                assert next_level(table, model.levels(vector), dict(zip(model.stored, stored))) == found[table[1]]


@pytest.mark.parametrize("name", CELEMENTS)
def test_side_states_are_every_state_the_condition_allows(name):
    model = cells.MODELS[name]
    found = {arc.name: arc for arc in cells.arcs(model)}
    assert set(found) == set(WHEN[name])
    for arc_name, condition in WHEN[name].items():
        arc, at = found[arc_name], model.inputs.index(found[arc_name].related)
        allowed = {state for state in cells.rests(model) if state[0][at] == moves_from(arc) and meets(model, condition, state)}
        assert {change.before for change in arc.states} == allowed, arc_name


@pytest.mark.parametrize("name", CELEMENTS)
def test_state_the_condition_excludes_is_never_simulated(tmp_path, name):
    model = cells.MODELS[name]
    work = plan.Plan([TT], netlists(tmp_path / "extracted"), ROOT / "lef", models={name: model}, physical=())
    screens = work.screens()
    at = screen.points(grid.SLEWS, grid.loads(model.drive))
    screened = {(*key, state): {point: measure.Point(0.1, 0.2, 0.05, 0.01) for point in at}
                for key, job, _ in screens for state, _ in job.states}
    decks = [job for _, job, _ in [*screens, *work.jobs(screened)] if isinstance(job, deck.Sweep)]
    runs = [(job, job.arc.states[state]) for job in decks for state, _ in job.states]

    # Every run moves its arc's input from a state the condition allows
    assert runs
    for job, change in runs:
        assert change.moved == job.arc.related
        assert change.before[0][model.inputs.index(change.moved)] == moves_from(job.arc)
        assert meets(model, WHEN[name][job.arc.name], change.before), job.stem

    # A data input moving while PC holds the state at 0 is no arc
    if "PC" in model.inputs:
        assert not [job for job, change in runs if change.moved in ("A", "B") and change.before[0][model.inputs.index("PC")]]


@pytest.mark.parametrize("name, arc, state", [("zolp_c2_1", "A-Q.rise", 0), ("zolp_c2_1", "B-Q.fall", 0),
                                              ("zolp_c2_2", "B-Q.rise", 0),
                                              ("zolp_ac2_1", "PC-Q.rise", 0), ("zolp_ac2_1", "PC-Q.fall", 0),
                                              ("zolp_ac2_1", "PC-Q.fall", 3)])
def test_missing_side_state_fails(tmp_path, name, arc, state):
    model = cells.MODELS[name]
    work = plan.Plan([TT], ROOT / "build" / "extracted", stand_in_lef(tmp_path / "lef", name), models={name: model}, physical=())
    count = len(next(item for item in work.arcs[name] if item.name == arc).states)
    results = fake_results(model, work.arcs[name], TT, arc, (0.2,) * count)
    del results["sweep", TT.name, name, arc, state]
    with pytest.raises(ValueError, match="no run of|no side state"):
        work.cell(TT, name, results)


@pytest.mark.parametrize("delays", [(0.2, 0.3, 0.25, 0.1), (0.1, 0.25, 0.3, 0.2)])
def test_ac2_precharge_fall_takes_the_slowest_side_state(tmp_path, delays):
    name, arc = "zolp_ac2_1", "PC-Q.fall"
    model = cells.MODELS[name]
    work = plan.Plan([TT], netlists(tmp_path / "extracted"), stand_in_lef(tmp_path / "lef", name),
                     models={name: model}, physical=())
    results = fake_results(model, work.arcs[name], TT, arc, delays)

    # Screen every side state, then sweep the kept ones alone
    at = screen.points(grid.SLEWS, grid.loads(model.drive))
    screened = {(*key, state): {point: results["sweep", *key[1:], state][point] for point in at}
                for key, job, _ in work.screens() for state, _ in job.states}
    work.jobs(screened)
    assert work.kept[TT.name, name, arc] == (delays.index(0.3),)
    for state in range(len(delays)):
        key = ("sweep", TT.name, name, arc, state)
        results["screen", *key[1:]] = screened["screen", *key[1:]]
        if state not in work.kept[TT.name, name, arc]:
            del results[key]

    # Table of the slowest state
    cell = work.cell(TT, name, results)
    timing = next(timing for output in cell.outputs for timing in output.timing if timing.related == "PC")
    assert (timing.delay["fall"].values == 0.3).all()
    assert (timing.slew["fall"].values == 0.6).all()
    assert (timing.delay["rise"].values == 0.1).all()


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

PROBES = {"in": "v(a)", "out": "v(y)", "ivdd": "i(vvdd)", "iin": "i(vin_a)"}
HEADER = " time v(a) v(y) i(vvdd) i(vin_a)\n"


def test_missing_output_names_the_deck(tmp_path):
    with pytest.raises(CharacteriseError, match=r"^deck\.sp: ngspice wrote no gone\.txt"):
        ngspice.wave(tmp_path / "gone.txt", PROBES, "deck.sp")


@pytest.mark.parametrize("text, says", [
    ("", "columns"),
    (" time v(a) v(y)\n0 0 0\n", "columns"),
    (HEADER + "0 0 3.3 0 0\n1e-9 0 3.3 0 0\n2e-9 1.6 nan% 0 0\n", "not numbers"),
    (HEADER + "0 0 3.3 0 0\n1e-9 0 3.3 0 0\n2e-9 1.6 nan 0 0\n", "not finite"),
    (HEADER + "0 0 3.3 0 0\n1e-9 0 3.3 0 0\n2e-9 1.6\n", "ragged"),
    (HEADER + "0 0 3.3 0 0\n2e-9 0 3.3 0 0\n1e-9 1.6 1.0 0 0\n", "goes back"),
    (HEADER + "0 0 3.3 0 0\n", "cut off"),
])
def test_garbled_output_fails(tmp_path, text, says):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=says):
        ngspice.wave(path, PROBES, "deck.sp")


def inverter_sweep():
    model = cells.MODELS["zolp_inv_1"]
    arc = next(arc for arc in cells.arcs(model) if arc.name == "A-Y.fall")
    return model, deck.Sweep(arc, TT, str(INVERTER), ("A", "Y", "VDD", "VSS"), ((0, None),))


def test_flat_output_stops_with_deck_and_point(tmp_path):
    model, sweep = inverter_sweep()
    time = np.linspace(0, 4e-9, 200)
    rows = "\n".join(f"{t:.9e} {3.3 * (t > 1e-9):.6f} 3.3 0 0" for t in time)
    (tmp_path / "p.txt").write_text(HEADER + rows + "\n")
    path = tmp_path / "inv.sp"
    with pytest.raises(CharacteriseError, match=r"^inv\.sp: s0 at slew 0\.1 ns and load 0\.01 pF"):
        sweeps.read_sweep(sweep, model, path, [(0, 0.1, 0.01, "p.txt", 0.9, 4.0)], (0.1,), (0.01,))


def test_short_run_stops(tmp_path):
    model, sweep = inverter_sweep()
    time = np.linspace(0, 3e-9, 200)
    rows = "\n".join(f"{t:.9e} {3.3 * (t > 1e-9):.6f} {3.3 * (t < 1.1e-9):.6f} 0 0" for t in time)
    (tmp_path / "p.txt").write_text(HEADER + rows + "\n")
    with pytest.raises(CharacteriseError, match="short of 4 ns"):
        sweeps.read_sweep(sweep, model, tmp_path / "inv.sp", [(0, 0.1, 0.01, "p.txt", 0.9, 4.0)], (0.1,), (0.01,))


def test_failing_deck_names_itself(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "broken.sp"
    path.write_text("* broken\n.include no_such_netlist.spice\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(CharacteriseError, match=r"^broken\.sp: "):
        ngspice.run(path, tmp_path)


@pytest.mark.parametrize("log", ["leak0 = 1e-12\n", "leak0 = 1e-12\nleak1 = nan\n", "leak0 = 1e-12\nleak1 = 2e-12\nleak1 = 3e-12\n"])
def test_unread_leakage_fails(log):
    with pytest.raises(CharacteriseError, match="leak"):
        ngspice.values(log, ["leak0", "leak1"], "leakage.sp")


def test_first_failure_stops_the_workers(tmp_path):
    def job(number, folder):
        if number == 3:
            raise CharacteriseError("deck3.sp: ngspice said 'error'")
        return number

    with pytest.raises(CharacteriseError, match="deck3.sp"):
        sweeps.Workers(tmp_path, 2).map(job, range(8))


def test_missing_netlist_writes_no_library(tmp_path):
    run = subprocess.run([sys.executable, "-m", "zolp.characterise", "--no-extract", "--extracted", str(tmp_path / "none"),
                          "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "zolp_" in run.stderr and "missing" in run.stderr
    assert not list(tmp_path.glob("lib/*.lib"))


# ------------------------------------------------------------------------------
# Corner choice on the command line
# ------------------------------------------------------------------------------

def characterise(tmp_path, *options):
    """The characteriser on no netlists, with these options."""
    return subprocess.run([sys.executable, "-m", "zolp.characterise", "--no-extract", "--extracted", str(tmp_path / "none"),
                           "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), *options],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("names", [["nocorner"], ["tt", "nocorner"]], ids=["alone", "with-tt"])
def test_unknown_corner_stops_the_build(tmp_path, names):
    run = characterise(tmp_path, "--corners", *names)
    assert run.returncode != 0
    assert re.search(r"^characterise: .*\bnocorner\b", run.stderr, re.M), run.stderr
    assert not list(tmp_path.glob("lib/*.lib"))


def test_limits_without_a_key_stop_the_build(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    run = characterise(tmp_path, "--limits", str(path))
    assert run.returncode != 0
    assert re.search(r"^characterise: .*\bvdd\b", run.stderr, re.M), run.stderr
    assert "Traceback" not in run.stderr


# ------------------------------------------------------------------------------
# Limits of one measurement
# ------------------------------------------------------------------------------

VDD   = 3.3
START = 0.9     # ns, the measured input ramp begins after it


def switching(rising_output, offset=0.0):
    """An input rising at 1 ns and an output 0.12 ns later with a 0.3 ns slew, ending offset volts short of its rail."""
    time    = np.linspace(0, 4, 4001)
    full    = 0.3 / (grid.SLEW_UPPER - grid.SLEW_LOWER)
    moved   = np.clip((time - 1 + 0.05) / 0.1, 0, 1)
    settled = np.clip((time - 1.12 + full / 2) / full, 0, 1)
    output  = settled * (VDD - offset) if rising_output else (1 - settled) * VDD + settled * offset
    current = np.where((time > 1) & (time < 1.1), -1.0, 0.0)
    return {"time": time, "in": moved * VDD, "out": output, "ivdd": current, "iin": current / 10}


def edges(vdd, *ramps):
    """A wave through (begin, end, level) ramps in ns, straight between them, from the first ramp's other rail."""
    time, points = np.linspace(0, 4, 4001), [(0.0, (1 - ramps[0][2]) * vdd)]
    for begin, end, level in ramps:
        points += [(begin, points[-1][1]), (end, level * vdd)]
    points.append((4.0, points[-1][1]))
    return np.interp(time, *zip(*points))


SETTLING = measure.SETTLED * VDD


@pytest.mark.parametrize("rising_output", [False, True], ids=["fall", "rise"])
@pytest.mark.parametrize("side", [1, -1], ids=["short", "beyond"])
def test_point_takes_an_output_just_inside_the_settling_limit(rising_output, side):
    found = measure.point(switching(rising_output, side * SETTLING * (1 - 1e-6)), VDD, START, True, rising_output)
    assert found.slew == pytest.approx(0.3, rel=0.05)


@pytest.mark.parametrize("rising_output", [False, True], ids=["fall", "rise"])
@pytest.mark.parametrize("side", [1, -1], ids=["short", "beyond"])
def test_point_refuses_an_output_just_past_the_settling_limit(rising_output, side):
    with pytest.raises(ValueError, match="not settled"):
        measure.point(switching(rising_output, side * SETTLING * (1 + 1e-6)), VDD, START, True, rising_output)


@pytest.mark.parametrize("ramps, count", [
    (((0.95, 1.05, 1), (1.95, 2.05, 0), (2.45, 2.55, 1)), 2),
    (((0.35, 0.45, 1), (0.55, 0.65, 0)), 0),
], ids=["twice", "never"])
def test_point_refuses_an_input_not_crossing_once(ramps, count):
    wave = switching(False)
    wave["in"] = edges(VDD, *ramps)
    with pytest.raises(ValueError, match=f"crosses its threshold {count} times"):
        measure.point(wave, VDD, START, True, False)


def test_point_leaves_out_input_edges_before_the_start():
    wave = switching(False)
    wave["in"] = edges(VDD, (0.35, 0.45, 1), (0.55, 0.65, 0), (0.95, 1.05, 1))
    assert measure.point(wave, VDD, START, True, False).delay == pytest.approx(0.12, abs=1e-4)


@pytest.mark.parametrize("rising_output", [False, True], ids=["fall", "rise"])
@pytest.mark.parametrize("slews", [(0.1, 0.3), (0.3, 0.1)], ids=["slower-last", "quicker-last"])
def test_point_takes_the_last_output_edge(rising_output, slews):
    first, last = (slew / (grid.SLEW_UPPER - grid.SLEW_LOWER) for slew in slews)
    level = 1 if rising_output else 0
    wave = switching(rising_output)

    # An early full edge and back, then the edge that stays, 1.2 ns after the input
    wave["out"] = edges(VDD, (1.2 - first / 2, 1.2 + first / 2, level), (1.5, 1.55, 1 - level),
                        (2.2 - last / 2, 2.2 + last / 2, level))
    found = measure.point(wave, VDD, START, True, rising_output)
    assert found.delay == pytest.approx(1.2, abs=1e-3)
    assert found.slew == pytest.approx(slews[1], abs=1e-3)


def test_point_leaves_out_standing_current():
    wave = switching(False)
    steady = measure.point(wave, VDD, START, True, False)
    leaking = measure.point({**wave, "ivdd": wave["ivdd"] - 0.01, "iin": wave["iin"] - 0.001}, VDD, START, True, False)
    assert leaking.energy == pytest.approx(steady.energy, rel=1e-9)
    assert leaking.charge == pytest.approx(steady.charge, rel=1e-9)


@pytest.mark.parametrize("column, value", [("out", np.nan), ("ivdd", np.inf), ("time", np.nan)])
def test_point_refuses_a_non_number(column, value):
    wave = switching(False)
    wave[column] = wave[column].copy()
    wave[column][2000] = value
    with pytest.raises(ValueError, match="non-number"):
        measure.point(wave, VDD, START, True, False)


@pytest.mark.parametrize("length", [0, 2])
def test_point_refuses_a_wave_too_short(length):
    wave = {name: values[:length] for name, values in switching(False).items()}
    with pytest.raises(ValueError, match="empty"):
        measure.point(wave, VDD, START, True, False)


# ------------------------------------------------------------------------------
# Limits of the sweeps and leakage runs
# ------------------------------------------------------------------------------

def inverter_fall(path, stop):
    """wrdata output of the inverter's A-Y fall, running to stop ns, its output 0.12 ns after its input."""
    time = np.linspace(0, stop, 401)
    wave = switching(False)
    columns = [np.interp(time, wave["time"], wave[name]) for name in ("in", "out")]
    rows = "\n".join(f"{t * 1e-9:.12e} {a:.6f} {y:.6f} 0 0" for t, a, y in zip(time, *columns))
    path.write_text(HEADER + rows + "\n")


@pytest.mark.parametrize("share", [1 - 1.01e-6, 1 - 2e-6])
def test_run_ending_just_short_of_its_end_stops(tmp_path, share):
    model, sweep = inverter_sweep()
    inverter_fall(tmp_path / "p.txt", 4.0 * share)
    with pytest.raises(CharacteriseError, match=r"^inv\.sp: p\.txt ends \S+ ns short of 4 ns"):
        sweeps.read_sweep(sweep, model, tmp_path / "inv.sp", [(0, 0.1, 0.01, "p.txt", START, 4.0)], (0.1,), (0.01,))


@pytest.mark.parametrize("share", [1 - 0.99e-6, 1.0])
def test_run_ending_at_its_end_is_read(tmp_path, share):
    model, sweep = inverter_sweep()
    inverter_fall(tmp_path / "p.txt", 4.0 * share)
    found = sweeps.read_sweep(sweep, model, tmp_path / "inv.sp", [(0, 0.1, 0.01, "p.txt", START, 4.0)], (0.1,), (0.01,))
    assert list(found) == [0] and list(found[0]) == [(0, 0)]
    assert found[0][0, 0].delay == pytest.approx(0.12, abs=1e-3)
    assert not (tmp_path / "p.txt").exists()


@pytest.fixture
def stand_in_kit(tmp_path, monkeypatch):
    """A PDK_ROOT that holds an empty model file, enough to write decks."""
    root = tmp_path / "pdk"
    (root / corners.MODELS).parent.mkdir(parents=True)
    (root / corners.MODELS).touch()
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def leakage(monkeypatch, tmp_path, volts):
    """run_leakage of the inverter on a log that gives its output these volts in each state."""
    model = cells.MODELS["zolp_inv_1"]
    log = "".join(f"leak{at} = {(at + 1) * 1e-12:.6e}\n" for at in range(len(volts)))
    log += "".join(f"v(s{at}_y) = {level:.12e}\n" for at, level in enumerate(volts) if level is not None)
    monkeypatch.setattr(ngspice, "run", lambda path, folder: log)
    job = (model.name, model, cells.rests(model), TT, str(tmp_path / "inv.spice"), ("A", "Y", "VDD", "VSS"))
    return sweeps.run_leakage(job, tmp_path / "work")


def held(offsets):
    """The inverter's output in each of its states, offsets times 0.1 VDD short of its level."""
    model = cells.MODELS["zolp_inv_1"]
    levels = [model.shown(state)["Y"] for state in cells.rests(model)]
    return [VDD * level + 0.1 * VDD * offset * (1 if level == 0 else -1) for level, offset in zip(levels, offsets)]


@pytest.mark.parametrize("state", [0, 1])
def test_leakage_state_just_inside_the_hold_limit_passes(tmp_path, monkeypatch, stand_in_kit, state):
    offsets = [0.0, 0.0]
    offsets[state] = 1 - 1e-6
    assert leakage(monkeypatch, tmp_path, held(offsets)) == {0: 1e-12, 1: 2e-12}


@pytest.mark.parametrize("state", [0, 1])
def test_leakage_state_just_past_the_hold_limit_fails(tmp_path, monkeypatch, stand_in_kit, state):
    offsets = [0.0, 0.0]
    offsets[state] = 1 + 1e-6
    with pytest.raises(CharacteriseError, match=rf"^zolp_inv_1\.tt\.leakage\.sp: state {state} settled with Y"):
        leakage(monkeypatch, tmp_path, held(offsets))


def test_leakage_without_an_output_level_fails(tmp_path, monkeypatch, stand_in_kit):
    with pytest.raises(CharacteriseError, match=r"v\(s1_y\) 0 times"):
        leakage(monkeypatch, tmp_path, [VDD, None])


# Resolution floor of 3.3 fW at tt
FLOOR = VDD * deck.LEAKAGE_ABSTOL


@pytest.mark.parametrize("watts, written", [
    (FLOOR * 1.001,      FLOOR * 1.001),
    (FLOOR,              FLOOR),
    (FLOOR * 0.999,      FLOOR),
    (0.0,                FLOOR),
    (-FLOOR,             FLOOR),
    (1e-12,              1e-12),
], ids=["just-above", "at-floor", "just-below", "zero", "minus-floor", "inverter"])
def test_leakage_is_never_written_below_the_floor(watts, written):
    assert sweeps.floored(watts, VDD, "inv.sp") == pytest.approx(written, rel=1e-12)


def test_leakage_past_minus_the_floor_fails():
    with pytest.raises(CharacteriseError, match="^inv.sp leaks .* below minus the resolution"):
        sweeps.floored(-FLOOR * 1.001, VDD, "inv.sp")


def test_leakage_deck_sets_the_resolution(stand_in_kit):
    model = cells.MODELS["zolp_inv_1"]
    text = deck.leakage_deck(model.name, model, cells.rests(model), TT, "inv.spice", ("A", "Y", "VDD", "VSS"))
    assert f"abstol={deck.LEAKAGE_ABSTOL:g}" in text


def test_tie_leakage_below_the_floor_reads_as_the_floor(tmp_path, monkeypatch, stand_in_kit):
    model = cells.MODELS["zolp_tiehi"]
    log = "leak0 = -9.302e-18\nv(s0_hi) = 3.3\n"
    monkeypatch.setattr(ngspice, "run", lambda path, folder: log)
    job = (model.name, model, cells.rests(model), TT, str(tmp_path / "tie.spice"), ("HI", "VDD", "VSS"))
    assert sweeps.run_leakage(job, tmp_path / "work") == {0: pytest.approx(FLOOR)}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_takes_the_largest_at_each_point_in_any_order(order):
    tables = [np.array([[0.3, 0.1], [0.2, 0.2]]), np.array([[0.1, 0.4], [0.2, 0.1]]), np.array([[0.2, 0.2], [0.5, 0.1]])]
    values, chosen = sweeps.worst([tables[at] for at in order])
    assert (values == [[0.3, 0.4], [0.5, 0.2]]).all()
    assert [[order[at] for at in row] for row in chosen] == [[0, 1], [2, 0]]


@pytest.mark.parametrize("tables", [[], [np.zeros((2, 3)), np.zeros((3, 2))]], ids=["none", "unequal-shapes"])
def test_worst_refuses_no_or_mismatched_tables(tables):
    with pytest.raises(ValueError):
        sweeps.worst(tables)


# ------------------------------------------------------------------------------
# Restarts from the rest states
# ------------------------------------------------------------------------------

def inverter_rest(tmp_path, monkeypatch, log):
    """run_rest of the inverter's two states on a log that prints this."""
    model = cells.MODELS["zolp_inv_1"]
    paths, _ = cells.explore(model)
    monkeypatch.setattr(ngspice, "run", lambda path, folder: log)
    rest = deck.Rest(model.name, TT, str(INVERTER), ("A", "Y", "VDD", "VSS"), tuple(sorted(paths.items())))
    return sweeps.run_rest(rest, model, tmp_path / "work")


def rest_log(first, second):
    """Printed ends of the inverter's walks, input low then high, Y the only node."""
    return f"rest0_0 = {first}\nrest1_0 = {second}\n"


def test_rest_reads_each_state(tmp_path, monkeypatch, stand_in_kit):
    need(INVERTER)
    found = inverter_rest(tmp_path, monkeypatch, rest_log("3.299999e+00", "1.2e-07"))
    assert found == {((0,), ()): (3.299999,), ((1,), ()): (1.2e-07,)}


@pytest.mark.parametrize("log, says", [
    (rest_log("3.3e+0x", "0"),                  "is not a number"),
    (rest_log("nan", "0"),                      "not finite"),
    ("rest0_0 = 3.3\n",                         "rest1_0 0 times"),
    (rest_log("3.3", "0") + "rest1_0 = 0\n",    "rest1_0 2 times"),
    ("rest0_0 = 3.3 V\nrest1_0 = 0\n",          "rest0_0 0 times"),
], ids=["garbled", "nan", "missing", "twice", "trailing-word"])
def test_garbled_rest_line_fails(tmp_path, monkeypatch, stand_in_kit, log, says):
    need(INVERTER)
    with pytest.raises(CharacteriseError, match=rf"^zolp_inv_1\.tt\.rest\.sp: .*{says}"):
        inverter_rest(tmp_path, monkeypatch, log)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("side, passes", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["inside", "past"])
def test_walk_must_end_in_its_state(tmp_path, monkeypatch, stand_in_kit, state, side, passes):
    need(INVERTER)
    ends = [VDD, 0.0]
    ends[state] += 0.1 * VDD * side * (-1 if state == 0 else 1)
    log = rest_log(f"{ends[0]:.12e}", f"{ends[1]:.12e}")
    if passes:
        assert inverter_rest(tmp_path, monkeypatch, log)[(state,), ()] == (pytest.approx(ends[state]),)
    else:
        with pytest.raises(CharacteriseError, match=rf"^zolp_inv_1\.tt\.rest\.sp: walk {state} ended with Y at"):
            inverter_rest(tmp_path, monkeypatch, log)


def dand2_sweep(states):
    model = cells.MODELS["zolp_dand2_1"]
    arc = next(arc for arc in cells.arcs(model) if arc.name == "PC-Z0.fall")
    return model, arc, deck.Sweep(arc, TT, str(ROOT / "build" / "extracted" / "zolp_dand2_1.spice"), DAND2_PORTS,
                                  tuple((state, ((0, 0), (6, 6))) for state in states))


def test_sweep_deck_restarts_each_state_from_its_rest(stand_in_kit):
    need(ROOT / "build" / "extracted" / "zolp_dand2_1.spice")
    model, arc, sweep = dand2_sweep((3, 8))
    nodes = deck.restarted(sweep.netlist, model.name, model.outputs)
    rests = {arc.states[state].before: tuple(0.25 * state + 0.001 * at for at in range(len(nodes))) for state in (3, 8)}
    text, points = deck.sweep_deck(sweep, model, rests, grid.SLEWS, grid.loads(1))
    assert [line for line in text.split("\n") if line.startswith(".ic")] == \
        [f".ic v({net})={{zolp_rest{at}}}" for at, net in enumerate(nodes)]
    assert "v(xdut.x0)" in text and "v(z1)" in text

    # Each state's voltages, a reset, then its points
    blocks = text.split("reset\n")
    assert len(blocks) == 3
    for state, before in zip((3, 8), blocks):
        wanted = [f"alterparam zolp_rest{at} = {value:.12g}" for at, value in enumerate(rests[arc.states[state].before])]
        assert before.split("\n")[-len(nodes) - 1:-1] == wanted
    assert [(point[0], point[1], point[2]) for point in points] == [(3, 0.02, 0.001), (3, 1.6, 0.08), (8, 0.02, 0.001), (8, 1.6, 0.08)]
    assert all(blocks[1 + at].count("\ntran ") == 2 for at in range(2))


@pytest.mark.parametrize("short", [1, -1], ids=["one-fewer", "one-more"])
def test_sweep_deck_refuses_rests_of_another_netlist(stand_in_kit, short):
    need(ROOT / "build" / "extracted" / "zolp_dand2_1.spice")
    model, arc, sweep = dand2_sweep((3,))
    count = len(deck.restarted(sweep.netlist, model.name, model.outputs)) - short
    with pytest.raises(ValueError, match="rest voltages of s3"):
        deck.sweep_deck(sweep, model, {arc.states[3].before: (0.0,) * count}, grid.SLEWS, grid.loads(1))


def cut(after, line):
    """A sweep_deck that puts line after its after-th point."""
    made = deck.sweep_deck

    def sweep_deck(*args):
        text, points = made(*args)
        parts = text.split("\ndestroy all\n")
        return "\ndestroy all\n".join(parts[:after]) + f"\ndestroy all\n{line}\n" + "\ndestroy all\n".join(parts[after:]), points
    return sweep_deck


def inverter_plan(tmp_path):
    model = cells.MODELS["zolp_inv_1"]
    return plan.Plan([TT], ROOT / "build" / "extracted", stand_in_lef(tmp_path / "lef", model.name),
                     models={model.name: model}, physical=())


# Kills the ngspice run that calls it, by its process id, as a crash would
CRASH = """import os, signal
pid = os.getppid()
while pid > 1:
    if open(f"/proc/{pid}/comm").read().strip() == "ngspice":
        os.kill(pid, signal.SIGSEGV)
        break
    pid = int(open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[1])
"""


# A deck that ngspice leaves halfway, quietly, with an error or in a crash,
# yields no point of its arc, so that no table is ever written in part
@pytest.mark.parametrize("line, says", [
    ("quit",                            r"ngspice wrote no zolp_inv_1\.tt\.A-Y\.(rise|fall)\.s0\.\d_\d\.txt"),
    ("alter @vin_nokit[pwl] = [ 0 0 ]", r"ngspice said"),
    ("shell {python} {crash}",          r"ngspice exited with -11"),
], ids=["quit", "error", "crash"])
def test_sweep_left_halfway_fails_the_cell(tmp_path, monkeypatch, line, says):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    need(INVERTER)
    (tmp_path / "crash.py").write_text(CRASH)
    monkeypatch.setattr(deck, "sweep_deck", cut(20, line.format(python=sys.executable, crash=tmp_path / "crash.py")))
    work = inverter_plan(tmp_path)
    with pytest.raises(CharacteriseError, match=rf"^zolp_inv_1\.tt\.A-Y\.(rise|fall)\.sp: {says}"):
        work.run(sweeps.Workers(tmp_path / "work", 1))
    assert list(tmp_path.glob("work/worker*/zolp_inv_1.tt.A-Y.*.s0.0_0.txt"))


# ------------------------------------------------------------------------------
# CPU time of the ngspice runs
# ------------------------------------------------------------------------------

def test_tally_equals_the_children_cpu_time(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "ladder.sp"
    ladder = "".join(f"r{at} n{at} n{at + 1} 1k\nc{at} n{at + 1} 0 1p\n" for at in range(40))
    path.write_text(f"* ladder\nv1 n0 0 pulse(0 1 0 1n 1n 50n 100n)\n{ladder}.control\ntran 10p 1u\nquit\n.endc\n.end\n")
    before, counted = resource.getrusage(resource.RUSAGE_CHILDREN), ngspice.TALLY.seconds
    ngspice.run(path, tmp_path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert children > 0.2
    assert ngspice.TALLY.seconds - counted == pytest.approx(children, rel=0.02, abs=0.005)
    assert ngspice.TALLY.decks["ladder.sp"] == pytest.approx(children, rel=0.02, abs=0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tally_lists_the_dearest_deck_first(order):
    tally = ngspice.Tally()
    runs = [("cheap.sp", 1.0), ("dear.sp", 2.5)]
    for at in order:
        tally.add(runs[at][0], resource.struct_rusage((runs[at][1] - 0.5, 0.5) + (0,) * 14))
    assert tally.listing() == "     2.5 s  dear.sp\n     1.0 s  cheap.sp\n"
    assert (tally.runs, tally.seconds) == (2, 3.5)


# ------------------------------------------------------------------------------
# Ports of an extracted netlist
# ------------------------------------------------------------------------------

DAND2_PORTS = ("A0", "A1", "B0", "B1", "PC", "Z0", "Z1", "VDD", "VSS")
DAND2_BODY  = "X0 VSS x0 Z0 VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n"


def ports_of(tmp_path, text, cell="zolp_dand2_1"):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return deck.ports(path, cell)


def test_ports_read_one_line(tmp_path):
    assert ports_of(tmp_path, f"* extracted\n.subckt zolp_dand2_1 {' '.join(DAND2_PORTS)}\n{DAND2_BODY}") == DAND2_PORTS


@pytest.mark.parametrize("text", [
    "* extracted\n" + DAND2_BODY,
    f".subckt zolp_dand2_12 {' '.join(DAND2_PORTS)}\n{DAND2_BODY}",
    f"* .subckt zolp_dand2_1 {' '.join(DAND2_PORTS)}\n{DAND2_BODY}",
], ids=["no-subckt", "other-cell", "commented"])
def test_ports_without_the_subckt_line_fail(tmp_path, text):
    with pytest.raises(ValueError, match="has no .subckt zolp_dand2_1"):
        ports_of(tmp_path, text)


def test_ports_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck.ports(tmp_path / "gone.spice", "zolp_dand2_1")


@pytest.mark.parametrize("head", [".subckt zolp_dand2_1 A0 A1 B0\n+ B1 PC Z0 Z1\n+ VDD VSS\n",
                                  ".subckt zolp_dand2_1\n+ A0 A1 B0 B1 PC Z0 Z1 VDD VSS\n"],
                         ids=["split", "name-alone"])
def test_ports_read_continuation_lines(tmp_path, head):
    assert ports_of(tmp_path, head + DAND2_BODY) == DAND2_PORTS


def test_subckt_line_without_ports_fails(tmp_path):
    with pytest.raises(ValueError, match="zolp_dand2_1"):
        ports_of(tmp_path, ".subckt zolp_dand2_1\n" + DAND2_BODY)


INNER_BODY = ("X0 VSS x0 Z0 VSS sg13_hv_nmos ad=0.15p w=1u l=0.45u\n"
              "* a comment names nothing\n"
              "X1 f phi\n+ VSS vss sg13_hv_nmos w=1u\n"
              "Cw0 A0 n1 2.9e-17\n"
              "m2 n2 PC f VSS nmos w=1u l=1u\n"
              "r3 n2 Z1 1k\n"
              ".ends\n")


def inner_of(tmp_path, body, cell="zolp_dand2_1"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt zolp_dand2_1 {' '.join(DAND2_PORTS)}\n{body}")
    return deck.inner(path, cell)


def test_inner_nets_in_the_order_they_appear(tmp_path):
    assert inner_of(tmp_path, INNER_BODY) == ("x0", "f", "phi", "n1", "n2")


@pytest.mark.parametrize("line", ["L1 x0 VSS 1n\n", "B1 x0 VSS v=1\n"], ids=["inductor", "source"])
def test_inner_nets_refuse_an_element_of_unknown_kind(tmp_path, line):
    with pytest.raises(ValueError, match=rf"holds '{line.split()[0]}"):
        inner_of(tmp_path, line + INNER_BODY)


def test_inner_nets_need_the_end_of_the_subckt(tmp_path):
    with pytest.raises(ValueError, match="closed by .ends"):
        inner_of(tmp_path, INNER_BODY.replace(".ends\n", ""))


# ------------------------------------------------------------------------------
# Corners of the locked limits and the kit
# ------------------------------------------------------------------------------

CORNER_KEYS = {"name": '"tt"', "process": '"tt"', "vdd": "3.3", "temp": "27"}


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def corner_table(**changed):
    entries = {**CORNER_KEYS, **changed}
    return "[[corner]]\n" + "".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None)


def test_corners_read_every_table(tmp_path):
    path = limits(tmp_path, corner_table() + corner_table(name='"ss"', process='"ss"', vdd="3.0", temp="125"))
    assert corners.read(path) == [TT, corners.Corner("ss", "ss", 3.0, 125.0)]


@pytest.mark.parametrize("text", ['kind = "cells"\n', "corner = []\n"], ids=["no-table", "empty"])
def test_limits_without_a_corner_fail(tmp_path, text):
    with pytest.raises(ValueError, match="names no corner"):
        corners.read(limits(tmp_path, text))


@pytest.mark.parametrize("key", sorted(CORNER_KEYS))
def test_corner_without_a_key_fails(tmp_path, key):
    with pytest.raises(ValueError, match=rf"limits\.toml: corner 2 has no {key}\b"):
        corners.read(limits(tmp_path, corner_table() + corner_table(**{key: None})))


@pytest.mark.parametrize("text, says", [
    (corner_table(vdd='"high"'),           r"corner 1 has vdd 'high'"),
    (corner_table(vdd="nan"),              r"corner 1 has vdd nan"),
    (corner_table(temp="[27]"),            r"corner 1 has temp \[27\]"),
    (corner_table(name='""'),              r"corner 1 has name ''"),
    ('corner = "tt"\n',                    r"corner is not a list of tables"),
    (corner_table() + corner_table(),      r"names corner tt twice"),
    ("[[corner]\nname = \n",               r"limits\.toml: "),
], ids=["vdd-word", "vdd-nan", "temp-list", "name-empty", "corner-word", "twice", "broken-toml"])
def test_garbled_limits_fail(tmp_path, text, says):
    with pytest.raises(ValueError, match=says):
        corners.read(limits(tmp_path, text))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.read(tmp_path / "gone.toml")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for call in (corners.pdk_root, lambda: corners.model_lines(TT), corners.spiceinit):
        with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
            call()


def test_kit_without_its_models_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match=rf"nokit does not hold {re.escape(corners.MODELS)}"):
        corners.pdk_root()


def test_kit_with_its_models_loads_the_corner(stand_in_kit):
    assert corners.model_lines(TT) == [f'.lib "{stand_in_kit / corners.MODELS}" mos_tt', ".temp 27"]
