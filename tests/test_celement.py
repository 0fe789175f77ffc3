# ------------------------------------------------------------------------------
# test_celement.py  Stacks of the C-element PCell
# ------------------------------------------------------------------------------

import pytest

from zolp import rules
from zolp.pcells import celement
from zolp.pcells.mos import validate


# Muller C-element
def test_series_stacks_of_two_inputs():
    nmos, pmos = celement.stacks(("A", "B"), "S")
    validate(nmos)
    validate(pmos)
    assert [item.net for item in nmos[1::2]] == ["A", "B"]
    assert [item.net for item in pmos[1::2]] == ["A", "B"]
    assert (nmos[0].net, nmos[-1].net, pmos[-1].net) == ("S", "VSS", "VDD")
    assert not nmos[2].contacted and not pmos[2].contacted


# Two PMOS fingers, the second stack mirrored onto VDD
def test_two_pmos_fingers_mirror_the_stack():
    nmos, pmos = celement.stacks(("A", "B"), "S", pmos_fingers=2)
    validate(pmos)
    assert nmos == celement.stacks(("A", "B"), "S")[0]
    assert [item.net for item in pmos[1::2]] == ["A", "B", "B", "A"]
    assert [item.net for item in pmos[::2] if item.contacted] == ["S", "VDD", "S"]
    assert not pmos[2].contacted and not pmos[6].contacted


# Finger counts that are no whole number from one
@pytest.mark.parametrize("pmos_fingers", [0, -1, 1.5, 2.0, True, "2", None])
def test_garbled_finger_count_fails(pmos_fingers):
    with pytest.raises(rules.RuleError, match="whole number of PMOS fingers from one"):
        celement.stacks(("A", "B"), "S", pmos_fingers=pmos_fingers)


# Requests outside the template or garbled
@pytest.mark.parametrize("inputs, node, rule", [
    ((), "S", "needs a list of input gates"),
    ("AB", "S", "needs a list of input gates"),
    (("A", ""), "S", "not net names"),
    (("A", "A"), "S", "repeats a net"),
    (("A", "B"), "A", "repeats a net"),
])
def test_garbled_request_fails(inputs, node, rule):
    with pytest.raises(rules.RuleError, match=rule):
        celement.stacks(inputs, node)


@pytest.mark.parametrize("nmos_width, pmos_width, rule", [
    (1.005, 1.50, "above the NMOS band"),
    (1.00, 1.505, "above the PMOS band"),
    (0.295, 1.50, "cannot hold a contact"),
])
def test_width_just_past_a_limit_fails(nmos_width, pmos_width, rule):
    with pytest.raises(rules.RuleError, match=rule):
        celement.stacks(("A", "B"), "S", nmos_width=nmos_width, pmos_width=pmos_width)
