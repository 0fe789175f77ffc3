# ------------------------------------------------------------------------------
# test_characterise.py  Characteriser figures, side states and failed runs
# ------------------------------------------------------------------------------

import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from zolp.characterise import CharacteriseError, cells, corners, deck, grid, liberty, measure, ngspice, plan, screen, sweeps

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
INVERTER  = ROOT / "build" / "extracted" / "zolp_inv_1.spice"
TYPICAL   = ROOT / "lib" / "zolp_tt_3p30V_27C.lib"
TT        = corners.Corner("tt", "tt", 3.3, 27.0)


def need(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make lib first")


# ------------------------------------------------------------------------------
# Own check: the inverter measured by a deck built another way
# ------------------------------------------------------------------------------

def test_inverter_fall_matches_second_deck(tmp_path):
    need(INVERTER)
    need(TYPICAL)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # Second deck, its own sources and measures
    models = corners.pdk_root() / pathlib.Path(corners.MODELS).parent
    (tmp_path / ".spiceinit").write_text(corners.spiceinit() + f"setcs sourcepath = ( $sourcepath {models} )\n")
    run = subprocess.run(["ngspice", "-b", str(CASES / "inv_check.sp")], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert run.returncode == 0, run.stdout + run.stderr
    found = {name: float(value) * 1e9 for name, value in re.findall(r"(?m)^(fall_delay|fall_slew)\s*=\s*(\S+)", run.stdout)}
    assert set(found) == {"fall_delay", "fall_slew"}, run.stdout

    # Committed table at the same point
    tables = liberty.tables(TYPICAL.read_text())
    stated = {kind: tables["zolp_inv_1", "Y", "A", kind].at(0.2, 0.02)
              for kind in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")}
    assert stated["cell_fall"] == pytest.approx(found["fall_delay"], rel=0.03)
    assert stated["fall_transition"] == pytest.approx(found["fall_slew"], rel=0.03)

    # The other edge lies far enough off that a swap would show
    assert abs(stated["cell_rise"] / found["fall_delay"] - 1) > 0.2
    assert abs(stated["rise_transition"] / found["fall_slew"] - 1) > 0.2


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


SCREEN_DECK = r"zolp_(dand2(la)?|a?c2)_1\.tt\.[\w-]+\.(rise|fall)\.s\d+\.screen\.sp"


def test_failing_screening_run_stops_the_build(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = netlists(tmp_path / "extracted", "m1 Z0 A0 VSS VSS no_such_model w=1u l=1u\n")
    run = subprocess.run([sys.executable, "-m", "zolp.characterise", "--no-extract", "--extracted", str(folder),
                          "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--corners", "tt", "--jobs", "2"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert re.search(rf"^characterise: {SCREEN_DECK}: ngspice", run.stderr, re.M), run.stderr
    assert all(".screen." in path.name for path in tmp_path.glob("work/worker*/*.sp"))
    assert not list(tmp_path.glob("lib/*.lib"))


def test_unreadable_screening_run_stops_the_build(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = netlists(tmp_path / "extracted")
    work = plan.Plan([TT], folder, ROOT / "lef", physical=())
    pool = sweeps.Workers(tmp_path / "work", 2)
    with pytest.raises(CharacteriseError, match=rf"^{SCREEN_DECK}: at slew [\d.]+ ns and load [\d.]+ pF"):
        work.run(pool)
    assert pool.runs <= len(work.screens())
    assert all(".screen." in path.name for path in tmp_path.glob("work/worker*/*.sp"))


# ------------------------------------------------------------------------------
# State-holding cells
# ------------------------------------------------------------------------------

# Condition of each arc, as levels of the other inputs and of the state before the move
WHEN = {
    "zolp_c2_1":  {"A-Q.rise": {"B": 1, "IQ": 0}, "B-Q.rise": {"A": 1, "IQ": 0},
                   "A-Q.fall": {"B": 0, "IQ": 1}, "B-Q.fall": {"A": 0, "IQ": 1}},
    "zolp_ac2_1": {"A-Q.rise": {"B": 1, "PC": 0, "IQ": 0}, "B-Q.rise": {"A": 1, "PC": 0, "IQ": 0},
                   "PC-Q.rise": {"A": 1, "B": 1, "IQ": 0}, "PC-Q.fall": {"IQ": 1}},
}
CELEMENTS = sorted(WHEN)


def meets(model, condition, state):
    vector, stored = state
    levels = {**model.levels(vector), **dict(zip(model.stored, stored))}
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
        "zolp_ac2_1": {"A-Q.rise": ("positive_unate", 1), "B-Q.rise": ("positive_unate", 1),
                       "PC-Q.rise": ("negative_unate", 1), "PC-Q.fall": ("negative_unate", 4)},
    }


@pytest.mark.parametrize("name, start", [("zolp_c2_1", {"A": 0, "B": 0}), ("zolp_ac2_1", {"A": 0, "B": 0, "PC": 1})])
def test_celement_powers_up_with_q_low(name, start):
    model = cells.MODELS[name]
    paths, _ = cells.explore(model)
    powered = [state for state, path in paths.items() if len(path) == 1]
    assert powered == [(tuple(start[pin] for pin in model.inputs), (0,))]
    assert model.shown(powered[0]) == {"Q": 0}
    assert all(path[0] == powered[0][0] for path in paths.values())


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
    screened = {key: {point: measure.Point(0.1, 0.2, 0.05, 0.01) for point in at} for key, _, _ in screens}
    runs = [job for _, job, _ in [*screens, *work.jobs(screened)] if isinstance(job, deck.Sweep)]

    # Every run moves its arc's input from a state the condition allows
    assert runs
    for job in runs:
        change = job.change
        assert change.moved == job.arc.related
        assert change.before[0][model.inputs.index(change.moved)] == moves_from(job.arc)
        assert meets(model, WHEN[name][job.arc.name], change.before), job.stem

    # A data input moving while PC holds the state at 0 is no arc
    if "PC" in model.inputs:
        assert not [job for job in runs if job.change.moved != "PC" and job.change.before[0][model.inputs.index("PC")]]


@pytest.mark.parametrize("name, arc, state", [("zolp_c2_1", "A-Q.rise", 0), ("zolp_c2_1", "B-Q.fall", 0),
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
    screened = {key: {point: results["sweep", *key[1:]][point] for point in at} for key, _, _ in work.screens()}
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
    return model, deck.Sweep(arc, 0, TT, str(INVERTER), ("A", "Y", "VDD", "VSS"))


def test_flat_output_stops_with_deck_and_point(tmp_path):
    model, sweep = inverter_sweep()
    time = np.linspace(0, 4e-9, 200)
    rows = "\n".join(f"{t:.9e} {3.3 * (t > 1e-9):.6f} 3.3 0 0" for t in time)
    (tmp_path / "p.txt").write_text(HEADER + rows + "\n")
    path = tmp_path / "inv.sp"
    with pytest.raises(CharacteriseError, match=r"^inv\.sp: at slew 0\.1 ns and load 0\.01 pF"):
        sweeps.read_sweep(sweep, model, path, [(0.1, 0.01, "p.txt", 0.9, 4.0)], (0.1,), (0.01,))


def test_short_run_stops(tmp_path):
    model, sweep = inverter_sweep()
    time = np.linspace(0, 3e-9, 200)
    rows = "\n".join(f"{t:.9e} {3.3 * (t > 1e-9):.6f} {3.3 * (t < 1.1e-9):.6f} 0 0" for t in time)
    (tmp_path / "p.txt").write_text(HEADER + rows + "\n")
    with pytest.raises(CharacteriseError, match="short of 4 ns"):
        sweeps.read_sweep(sweep, model, tmp_path / "inv.sp", [(0.1, 0.01, "p.txt", 0.9, 4.0)], (0.1,), (0.01,))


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
