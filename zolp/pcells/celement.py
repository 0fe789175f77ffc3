# ------------------------------------------------------------------------------
# celement.py  Series stacks of a Muller C-element's state node
# ------------------------------------------------------------------------------

from zolp import rules, template
from zolp.pcells import stack
from zolp.pcells.mos import Finger, Terminal

NMOS_WIDTH = 1.00
PMOS_WIDTH = 1.50    # the pair holds the node at 2.09 V against the keeper NMOS at ss, threshold 1.38 V


def stacks(inputs, node, enable=None, nmos_width=NMOS_WIDTH, pmos_width=PMOS_WIDTH):
    """NMOS and PMOS rows of the state node, the node's terminal first.

    Both stacks hold the inputs in series, uncontacted between them. An
    enable adds a third series NMOS next to VSS and replaces the PMOS stack
    by one PMOS on the enable, so the node rises while the enable is low."""
    if not isinstance(inputs, (list, tuple)) or not inputs:
        raise rules.RuleError(f"a C-element stack needs a list of input gates, not {inputs!r}")
    gates = list(inputs) + ([enable] if enable is not None else [])
    if any(not isinstance(gate, str) or not gate for gate in gates) or not isinstance(node, str) or not node:
        raise rules.RuleError(f"a C-element stack has gates {gates!r} and node {node!r}, not net names")
    if len(set(gates)) != len(gates) or node in gates:
        raise rules.RuleError(f"a C-element stack repeats a net among gates {gates!r} and node {node!r}")
    template.check_nmos(nmos_width, template.NMOS_LENGTH)
    template.check_pmos(pmos_width, template.PMOS_LENGTH)

    # Pull-down and pull-up
    nmos = stack.series(gates, node, "VSS", nmos_width, template.NMOS_LENGTH)
    if enable is None:
        pmos = stack.series(gates, node, "VDD", pmos_width, template.PMOS_LENGTH)
    else:
        pmos = [Terminal(node), Finger(enable, pmos_width, template.PMOS_LENGTH), Terminal("VDD")]
    return nmos, pmos
