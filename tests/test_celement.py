# ------------------------------------------------------------------------------
# test_celement.py  Stacks of the C-element PCell
# ------------------------------------------------------------------------------

import pytest

from zolp import rules
from zolp.pcells import celement
from zolp.pcells.mos import Finger, Terminal, validate


# Muller C-element
def test_series_stacks_of_two_inputs():
    nmos, pmos = celement.stacks(("A", "B"), "S")
    validate(nmos)
    validate(pmos)
    assert [item.net for item in nmos[1::2]] == ["A", "B"]
    assert [item.net for item in pmos[1::2]] == ["A", "B"]
    assert (nmos[0].net, nmos[-1].net, pmos[-1].net) == ("S", "VSS", "VDD")
    assert not nmos[2].contacted and not pmos[2].contacted


# Asymmetric C-element
def test_enable_adds_a_foot_and_one_pull_up():
    nmos, pmos = celement.stacks(("A", "B"), "S", enable="ENABLE")
    assert [item.net for item in nmos[1::2]] == ["A", "B", "ENABLE"]
    assert pmos == [Terminal("S"), Finger("ENABLE", celement.PMOS_WIDTH, 0.40), Terminal("VDD")]


# Requests outside the template or garbled
@pytest.mark.parametrize("inputs, node, enable, rule", [
    ((), "S", None, "needs a list of input gates"),
    ("AB", "S", None, "needs a list of input gates"),
    (("A", ""), "S", None, "not net names"),
    (("A", "A"), "S", None, "repeats a net"),
    (("A", "B"), "A", None, "repeats a net"),
    (("A", "B"), "S", "B", "repeats a net"),
])
def test_garbled_request_fails(inputs, node, enable, rule):
    with pytest.raises(rules.RuleError, match=rule):
        celement.stacks(inputs, node, enable)


@pytest.mark.parametrize("nmos_width, pmos_width, rule", [
    (1.005, 1.50, "above the NMOS band"),
    (1.00, 1.505, "above the PMOS band"),
    (0.295, 1.50, "cannot hold a contact"),
])
def test_width_just_past_a_limit_fails(nmos_width, pmos_width, rule):
    with pytest.raises(rules.RuleError, match=rule):
        celement.stacks(("A", "B"), "S", nmos_width=nmos_width, pmos_width=pmos_width)
