# ------------------------------------------------------------------------------
# test_timing_ps0.py  PS0 stage delays against the Liberty tables
# ------------------------------------------------------------------------------

import math

import pytest

from conftest import bench_at_tt, capacitance, typical_library
from zolp import fifo, liberty
from zolp.characterise.liberty import Table

FIGURES = fifo.END_KEYS

# Stage N-2's rails ramp from 0 to VDD in 0.2 ns, 20 to 80 % in 0.12 ns
RAIL_SLEW = 0.12    # ns

# Hand and bench may differ by this much, well under half of either hand
# figure, so a factor of two fails. At tt the hand calculation gave 176 ps for
# T_EVAL against the bench's 172 ps, and 533 ps for T_DETECT against 519 ps,
# or 783 ps with the falling arcs in place of the rising ones (signoff sim of
# 2026-12-20).
TOLERANCE = {"t_eval_ps": 30.0, "t_detect_rise_ps": 60.0}    # ps


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def figures(text, corner="tt"):
    """{name: value} of the bench's summary line at one corner."""
    return fifo.bench_figures(text, "timing_ps0", corner, FIGURES)


@pytest.fixture(scope="module")
def bench():
    return figures(bench_at_tt("timing_ps0"))


def agree(name, measured, hand, tolerance):
    """Fail when a bench figure lies further than tolerance from its hand figure."""
    if not abs(measured - hand) <= tolerance:
        raise AssertionError(f"{name}: bench {measured:.1f} ps, hand {hand:.1f} ps, "
                             f"apart by more than {tolerance:g} ps")


# ------------------------------------------------------------------------------
# Hand calculation from the Liberty tables
# ------------------------------------------------------------------------------

def arc(lib, cell, pin, related, kind, slew, load):
    """The one table of an arc at (slew ns, load pF). None or two fail."""
    templates = {group.name: group for group in lib.groups if group.kind.endswith("_template")}
    tables = [group for timing in lib.one("cell", cell).one("pin", pin).all("timing")
              if timing.simple.get("related_pin") == related for group in timing.all(kind)]
    if len(tables) != 1:
        raise ValueError(f"{cell} has {len(tables)} {kind} tables from {related} to {pin}")
    slews, loads, rows = liberty.table(tables[0], templates[tables[0].name])
    return Table(tuple(slews), tuple(loads), rows).at(slew, load)


def gate_rise(lib):
    """(T_EVAL ns, Z1 transition ns) of the measured gate, driven by stage N-1's gate."""
    load = capacitance(lib, "zolp_dand2_1", "B1") + capacitance(lib, "zolp_or2_1", "B")
    input_slew = arc(lib, "zolp_dand2_1", "Z1", "B1", "rise_transition", RAIL_SLEW, load)
    return (arc(lib, "zolp_dand2_1", "Z1", "B1", "cell_rise", input_slew, load),
            arc(lib, "zolp_dand2_1", "Z1", "B1", "rise_transition", input_slew, load))


def hand_eval(lib):
    """T_EVAL in ps, B1 to Z1 rising."""
    return gate_rise(lib)[0] * 1e3


def hand_detect(lib, edge="rise"):
    """T_DETECT in ps, OR2 B to Y, then C-element A to Q, then root A to Q.
    The Z1 slew into the OR2 is the rising one whichever edge is summed."""
    or2_load = capacitance(lib, "zolp_c2_2", "A")
    c2_load = capacitance(lib, "zolp_c2s_2", "A")
    done_load = 4 * capacitance(lib, "zolp_dand2_1", "PC")
    slew = gate_rise(lib)[1]
    total = 0.0
    for cell, pin, related, load in (("zolp_or2_1", "Y", "B", or2_load),
                                     ("zolp_c2_2",  "Q", "A", c2_load),
                                     ("zolp_c2s_2", "Q", "A", done_load)):
        total += arc(lib, cell, pin, related, f"cell_{edge}", slew, load)
        slew = arc(lib, cell, pin, related, f"{edge}_transition", slew, load)
    return total * 1e3


HAND = {"t_eval_ps": hand_eval, "t_detect_rise_ps": hand_detect}


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# Allow 1 ps, because signoff prints five digits and the events lie near 10 ns
def test_delays_run_between_their_events(bench):
    assert bench["t_eval_ps"] == pytest.approx((bench["t_z_rise"] - bench["t_b1_rise"]) * 1e12, abs=1.0)
    assert bench["t_detect_rise_ps"] == pytest.approx((bench["t_d_rise"] - bench["t_z_rise"]) * 1e12, abs=1.0)
    assert bench["t_prech_ps"] == pytest.approx((bench["t_z_fall"] - bench["t_pc_rise"]) * 1e12, abs=1.0)


@pytest.mark.parametrize("name", sorted(HAND))
def test_matches_hand_calculation(bench, name):
    agree(name, bench[name], HAND[name](typical_library()), TOLERANCE[name])


@pytest.mark.parametrize("name", sorted(HAND))
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_hand_calculation_tells_a_factor_of_two(bench, name, factor):
    with pytest.raises(AssertionError):
        agree(name, bench[name], factor * HAND[name](typical_library()), TOLERANCE[name])


# Listed miss: the detector of zolp_c2_2 and zolp_c2s_2 rises only 36 ps
# slower than it falls by the hand sums, inside the 60 ps tolerance
@pytest.mark.xfail(strict=True, reason="listed miss: the fast detector's rising and falling hand sums lie "
                                       "within the tolerance of each other")
def test_hand_calculation_tells_a_swapped_edge(bench):
    with pytest.raises(AssertionError):
        agree("t_detect_rise_ps", bench["t_detect_rise_ps"], hand_detect(typical_library(), "fall"),
              TOLERANCE["t_detect_rise_ps"])


# The rise less the fall, by the bench and by hand, which a swapped edge
# turns negative
def edge_difference(rise, fall, hand_rise, hand_fall):
    """Fail unless the bench's and the hand's rise less fall share a sign."""
    if not (rise - fall) * (hand_rise - hand_fall) > 0:
        raise AssertionError(f"T_DETECT rise less fall: bench {rise - fall:.1f} ps, "
                             f"hand {hand_rise - hand_fall:.1f} ps")


def test_rise_and_fall_keep_their_order(bench):
    library = typical_library()
    edge_difference(bench["t_detect_rise_ps"], bench["t_detect_fall_ps"], hand_detect(library, "rise"),
                    hand_detect(library, "fall"))


def test_rise_and_fall_swapped_fail(bench):
    library = typical_library()
    with pytest.raises(AssertionError, match="rise less fall"):
        edge_difference(bench["t_detect_fall_ps"], bench["t_detect_rise_ps"], hand_detect(library, "rise"),
                        hand_detect(library, "fall"))


@pytest.mark.parametrize("rise, fall", [(600.0, 600.0), (590.0, 600.0)])
def test_rise_and_fall_equal_or_reversed_fail(rise, fall):
    with pytest.raises(AssertionError, match="rise less fall"):
        edge_difference(rise, fall, 612.0, 576.0)


# Comparison
@pytest.mark.parametrize("measured", [170.0, 230.0])
def test_agreement_holds_at_the_tolerance(measured):
    agree("t_eval_ps", measured, 200.0, 30.0)


@pytest.mark.parametrize("measured", [169.9, 230.1, math.nan])
def test_agreement_fails_just_past_the_tolerance(measured):
    with pytest.raises(AssertionError, match="apart by more than 30 ps"):
        agree("t_eval_ps", measured, 200.0, 30.0)


# Liberty arcs
ARCS = """library (nokit) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02");
  }
  cell (zolp_trial_1) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) {
      direction : output;
      timing () { related_pin : "A"; cell_rise (delay_2x2) { values ("0.10, 0.20", "0.30, 0.40"); } }
    }
  }
}
"""


def test_arc_is_read():
    assert arc(liberty.parse(ARCS), "zolp_trial_1", "Y", "A", "cell_rise", 0.15, 0.015) == pytest.approx(0.25)


@pytest.mark.parametrize("text, says", [
    (ARCS.replace("cell_rise (delay_2x2)", "cell_fall (delay_2x2)"), "0 cell_rise tables"),
    (ARCS.replace('related_pin : "A"', 'related_pin : "B"'),       "0 cell_rise tables"),
    (ARCS.replace("timing () {", 'timing () { related_pin : "A"; cell_rise (delay_2x2) '
                                 '{ values ("1, 1", "1, 1"); } } timing () {'), "2 cell_rise tables"),
], ids=["other-edge", "other-pin", "twice"])
def test_missing_or_doubled_arc_fails(text, says):
    with pytest.raises(ValueError, match=says):
        arc(liberty.parse(text), "zolp_trial_1", "Y", "A", "cell_rise", 0.15, 0.015)


def test_garbled_arc_fails():
    with pytest.raises(liberty.LibertyError):
        arc(liberty.parse(ARCS.replace('"0.30, 0.40"', '"0.30, 0.4x0"')),
            "zolp_trial_1", "Y", "A", "cell_rise", 0.15, 0.015)


# ------------------------------------------------------------------------------
# The FIFO environment's end delays
# ------------------------------------------------------------------------------

def test_end_delays_are_current(bench):
    committed = fifo.end_delays()["tt"]
    for name in FIGURES:
        assert committed[name] == pytest.approx(bench[name], rel=0.01), name
