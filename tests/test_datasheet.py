# ------------------------------------------------------------------------------
# test_datasheet.py  Datasheet figures from Liberty and LEF
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from zolp import datasheet, liberty
from zolp.characterise import corners, deck
from zolp.characterise import liberty as writer

SLEWS = (0.1, 0.2, 0.4)
LOADS = (0.005, 0.01, 0.02)
TT    = corners.Corner("tt", "tt", 3.3, 27.0)
FLOOR = 3.3 * deck.LEAKAGE_ABSTOL * 1e12     # pW


def flat(value):
    return writer.Table(SLEWS, LOADS, np.full((3, 3), value))


def timing(rise, fall, slew=0.1):
    """A timing of A with flat tables, delays and slews in ns."""
    delay = {edge: flat(value) for edge, value in (("rise", rise), ("fall", fall)) if value is not None}
    return writer.Timing("A", "negative_unate", delay, {edge: flat(slew) for edge in delay}, {})


def library(timings, leakage=None, name="zolp_sheet_1"):
    output = writer.Output("Y", "!A", None, timings, LOADS[-1])
    cell = writer.Cell(name, 7.2576, {"A": 0.0045}, [output], (), leakage)
    return liberty.parse(writer.library_text(TT, [cell], "trial"))


def cell_of(parsed, name="zolp_sheet_1"):
    return parsed.one("cell", name)


# ------------------------------------------------------------------------------
# Worst arc over timing groups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((0.30, 0.20), (0.25, 0.35)), ((0.25, 0.35), (0.30, 0.20))],
                         ids=["forward", "reverse"])
def test_worst_over_timing_groups_in_either_order(first, second):
    parsed = library([timing(*first), timing(*second)])
    found = datasheet.arcs(parsed, cell_of(parsed))
    assert found["A", "Y", "rise"][0] == pytest.approx(300.0)
    assert found["A", "Y", "fall"][0] == pytest.approx(350.0)


def test_negative_delay_is_kept():
    parsed = library([timing(-0.004, -0.002)])
    found = datasheet.arcs(parsed, cell_of(parsed))
    assert found["A", "Y", "rise"][0] == pytest.approx(-4.0)
    assert found["A", "Y", "fall"][0] == pytest.approx(-2.0)


def test_worst_negative_delay_of_two_groups():
    parsed = library([timing(-0.004, None), timing(-0.006, None)])
    assert datasheet.arcs(parsed, cell_of(parsed))["A", "Y", "rise"][0] == pytest.approx(-4.0)


def test_arc_without_transition_table_fails():
    parsed = library([timing(0.3, 0.2)])
    group = cell_of(parsed).one("pin", "Y").all("timing")[0]
    group.groups = [entry for entry in group.groups if entry.kind != "rise_transition"]
    with pytest.raises(liberty.LibertyError, match="A to Y rise has 1 delay and 0 transition tables"):
        datasheet.arcs(parsed, cell_of(parsed))


def test_timing_without_related_pin_fails():
    parsed = library([timing(0.3, 0.2)])
    del cell_of(parsed).one("pin", "Y").all("timing")[0].simple["related_pin"]
    with pytest.raises(liberty.LibertyError, match="no related_pin"):
        datasheet.arcs(parsed, cell_of(parsed))


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("unit, scale", [("1pW", 1.0), ("1nW", 1e3), ("1uW", 1e6)])
def test_leakage_unit(unit, scale):
    parsed = library([timing(0.3, 0.2)], {"!A": 0.5, "A": 0.7})
    parsed.simple["leakage_power_unit"] = unit
    assert datasheet.leakage(parsed, cell_of(parsed)) == pytest.approx(0.6 * scale)


@pytest.mark.parametrize("unit", ["1fW", "pW", "", "1 mW"])
def test_unknown_leakage_unit_fails(unit):
    parsed = library([timing(0.3, 0.2)], {"!A": 0.5, "A": 0.7})
    parsed.simple["leakage_power_unit"] = unit
    with pytest.raises(liberty.LibertyError, match="leakage_power_unit"):
        datasheet.leakage(parsed, cell_of(parsed))


def test_missing_leakage_fails():
    parsed = library([timing(0.3, 0.2)])
    with pytest.raises(liberty.LibertyError, match="no cell_leakage_power"):
        datasheet.leakage(parsed, cell_of(parsed))


def test_resolution_follows_the_supply():
    parsed = library([timing(0.3, 0.2)])
    assert datasheet.resolution(parsed) == pytest.approx(FLOOR)
    del parsed.simple["nom_voltage"]
    with pytest.raises(liberty.LibertyError, match="nom_voltage"):
        datasheet.resolution(parsed)


@pytest.mark.parametrize("picowatts, printed", [
    (FLOOR,               "at most 0.0033"),
    (FLOOR * 1.00009,     "at most 0.0033"),
    (FLOOR * 1.0002,      "0.003301"),
    (0.6208,              "0.6208"),
    (119.2,               "119.2"),
], ids=["at-floor", "rounding", "just-above", "inverter", "slow-corner"])
def test_leakage_shown_against_the_floor(picowatts, printed):
    assert datasheet.shown(picowatts, FLOOR) == printed


@pytest.mark.parametrize("picowatts", [FLOOR * 0.9998, 0.0, -1e-5], ids=["just-below", "zero", "negative"])
def test_leakage_below_the_floor_fails(picowatts):
    with pytest.raises(liberty.LibertyError, match="below the resolution"):
        datasheet.shown(picowatts, FLOOR)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def page(monkeypatch, name, leakage):
    parsed = library([timing(0.3, 0.2)], leakage, name)
    monkeypatch.setattr(datasheet.lef, "size", lambda path: (1.44, 5.04))
    return datasheet.page(name, {"tt": parsed, "ss": parsed}, datasheet.CELLS[name])


def test_heading_keeps_names_as_written(monkeypatch):
    text = page(monkeypatch, "zolp_c2_1", {"1": 1.2})
    assert "\nzolp_c2_1, Muller C-element\n" in text
    text = page(monkeypatch, "zolp_dand2_1", {"1": 1.2})
    assert "\nzolp_dand2_1, PS0 dual-rail domino AND2 stage\n" in text


def test_floored_leakage_says_why(monkeypatch):
    text = page(monkeypatch, "zolp_tiehi", {"1": FLOOR})
    assert "at most 0.0033" in text
    assert "resolution of the leakage runs" in text
    assert "resolution of the leakage runs" not in page(monkeypatch, "zolp_inv_1", {"!A": 0.5, "A": 0.7})


@pytest.mark.parametrize("name", sorted(datasheet.RUNS))
def test_bench_figures_name_their_run(monkeypatch, name):
    source = page(monkeypatch, name, {"1": 1.2}).split("Source\n")[1]
    assert "signoff run signoff/zolp.toml`` of 20" in source and "build/signoff/zolp/spec/" in source
