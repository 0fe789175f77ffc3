# ------------------------------------------------------------------------------
# celement.py  Series stacks of a Muller C-element's state node
# ------------------------------------------------------------------------------

from zolp import rules, template
from zolp.pcells import stack

NMOS_WIDTH = 1.00
PMOS_WIDTH = 1.50    # the pair holds the node at 2.09 V against the keeper NMOS at ss, threshold 1.38 V


def stacks(inputs, node, nmos_width=NMOS_WIDTH, pmos_width=PMOS_WIDTH, pmos_fingers=1):
    """NMOS and PMOS rows of the state node, the node's terminal first.
    Both stacks hold the inputs in series, uncontacted between them. With
    more PMOS fingers the PMOS stack repeats, each copy mirrored onto the
    end terminal of the one before."""
    if not isinstance(inputs, (list, tuple)) or not inputs:
        raise rules.RuleError(f"a C-element stack needs a list of input gates, not {inputs!r}")
    gates = list(inputs)
    if any(not isinstance(gate, str) or not gate for gate in gates) or not isinstance(node, str) or not node:
        raise rules.RuleError(f"a C-element stack has gates {gates!r} and node {node!r}, not net names")
    if len(set(gates)) != len(gates) or node in gates:
        raise rules.RuleError(f"a C-element stack repeats a net among gates {gates!r} and node {node!r}")
    if isinstance(pmos_fingers, bool) or not isinstance(pmos_fingers, int) or pmos_fingers < 1:
        raise rules.RuleError(f"a C-element stack takes a whole number of PMOS fingers from one, not {pmos_fingers!r}")
    template.check_nmos(nmos_width, template.NMOS_LENGTH)
    template.check_pmos(pmos_width, template.PMOS_LENGTH)

    # Pull-down and pull-up
    nmos = stack.series(gates, node, "VSS", nmos_width, template.NMOS_LENGTH)
    pmos = stack.series(gates, node, "VDD", pmos_width, template.PMOS_LENGTH)

    # Further PMOS fingers, mirrored
    copy = pmos
    for _ in range(pmos_fingers - 1):
        copy = copy[::-1]
        pmos = pmos + copy[1:]
    return nmos, pmos
