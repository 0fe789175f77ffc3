# ------------------------------------------------------------------------------
# test_input_reset.py  Input-reset bench against a hand calculation
# ------------------------------------------------------------------------------

import pytest

from conftest import bench_at_tt, capacitance, typical_library
from zolp import fifo, liberty
from zolp.characterise.liberty import Table

EVENTS  = ("t_d0_rise", "t_cn0_fall", "t_cn1_fall", "t_d1_rise", "t_d1_fall", "t_enable", "margin_ps")

# Wire allowance of the bench, pF
DONE_WIRE     = 0.010
DETECTOR_WIRE = 0.005

# Hand and bench may differ by this much. The hand calculation takes each
# arc at an estimated slew and load. At tt it gave 509 ps against the bench's
# 467 ps, and 599 ps with the C-element's rising edge in place of its falling
# one (signoff sim of 2026-12-20).
TOLERANCE = 60.0    # ps


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def figures(text, corner="tt"):
    """{name: value} of the bench's summary line at one corner."""
    return fifo.bench_figures(text, "input_reset", corner, EVENTS)


@pytest.fixture(scope="module")
def bench():
    return figures(bench_at_tt("input_reset"))


# ------------------------------------------------------------------------------
# Hand calculation from the Liberty tables
# ------------------------------------------------------------------------------

def arc(lib, cell, pin, related, kind, slew, load):
    """One table of an arc at (slew ns, load pF), the worst of its timing groups."""
    templates = {group.name: group for group in lib.groups if group.kind.endswith("_template")}
    values = []
    for timing in lib.one("cell", cell).one("pin", pin).all("timing"):
        if timing.simple.get("related_pin") != related:
            continue
        for group in timing.all(kind):
            slews, loads, rows = liberty.table(group, templates[group.name])
            values.append(Table(tuple(slews), tuple(loads), rows).at(slew, load))
    if not values:
        raise ValueError(f"{cell} has no {kind} from {related} to {pin}")
    return max(values)


def hand_margin(lib, c2_edge="fall"):
    """Margin in ps. With the detector times of stages N and N+2 equal, it is
    2 T_EVAL + t(ac2 PC to Q falling) + enable delay - T_PRECH - t(or2 falling)
    - t(c2 edge), the enable delay being PC to Q rising less A to Q rising."""
    gate_load = capacitance(lib, "zolp_or2_1", "A") + capacitance(lib, "zolp_dand2_1", "B1")
    done_load = 4 * capacitance(lib, "zolp_dand2_1", "PC") + capacitance(lib, "zolp_ac2_1", "PC") + DONE_WIRE
    c2_load = capacitance(lib, "zolp_ac2_1", "A") + DETECTOR_WIRE
    or2_load = capacitance(lib, "zolp_c2_1", "A")

    # Slews of the nets that drive each arc
    done_rise = arc(lib, "zolp_ac2_1", "Q", "A", "rise_transition", 0.2, done_load)
    done_fall = arc(lib, "zolp_ac2_1", "Q", "PC", "fall_transition", done_rise, done_load)
    gate_rise = arc(lib, "zolp_dand2_1", "Z1", "B1", "rise_transition", 0.1, gate_load)
    gate_fall = arc(lib, "zolp_dand2_1", "Z1", "PC", "fall_transition", done_rise, gate_load)
    or2_fall = arc(lib, "zolp_or2_1", "Y", "A", "fall_transition", gate_fall, or2_load)

    # Terms, ns
    evaluate = arc(lib, "zolp_dand2_1", "Z1", "B1", "cell_rise", gate_rise, gate_load)
    precharge = arc(lib, "zolp_dand2_1", "Z1", "PC", "cell_fall", done_rise, gate_load)
    or2 = arc(lib, "zolp_or2_1", "Y", "A", "cell_fall", gate_fall, or2_load)
    c2 = arc(lib, "zolp_c2_1", "Q", "A", f"cell_{c2_edge}", or2_fall, c2_load)
    clear = arc(lib, "zolp_ac2_1", "Q", "PC", "cell_fall", done_rise, done_load)
    enable = (arc(lib, "zolp_ac2_1", "Q", "PC", "cell_rise", done_fall, done_load)
              - arc(lib, "zolp_ac2_1", "Q", "A", "cell_rise", 0.2, done_load))
    return (2 * evaluate + clear + enable - precharge - or2 - c2) * 1e3


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_margin_runs_from_the_last_data_input(bench):
    last = max(bench["t_cn0_fall"], bench["t_cn1_fall"])
    assert bench["margin_ps"] == pytest.approx((bench["t_enable"] - last) * 1e12, abs=0.1)
    assert bench["t_d1_fall"] < bench["t_enable"]


def test_margin_matches_hand_calculation(bench):
    assert bench["margin_ps"] == pytest.approx(hand_margin(typical_library()), abs=TOLERANCE)


def test_hand_calculation_tells_a_swapped_edge(bench):
    assert abs(hand_margin(typical_library(), "rise") - bench["margin_ps"]) > TOLERANCE
