# ------------------------------------------------------------------------------
# stack.py  Series and parallel NMOS stacks for domino gates
# ------------------------------------------------------------------------------

from zolp import rules, template
from zolp.pcells.mos import Finger, Terminal

WIDTH  = 1.00
LENGTH = template.NMOS_LENGTH


def series(gates, top, bottom, width=WIDTH, length=LENGTH):
    """Gates in series from top to bottom, with bare nodes between them."""
    if not gates:
        raise rules.RuleError("a series stack needs at least one gate")
    items = [Terminal(top)]
    for index, gate in enumerate(gates):
        items.append(Finger(gate, width, length))
        last = index == len(gates) - 1
        items.append(Terminal(bottom) if last else Terminal(f"{top}_{gate}", contacted=False))
    return items


def parallel(gates, outer, inner, width=WIDTH, length=LENGTH):
    """Gates in parallel between two nets, sharing the inner terminal."""
    if len(gates) != 2:
        raise rules.RuleError("a parallel branch here holds exactly two gates")
    return [Terminal(outer), Finger(gates[0], width, length), Terminal(inner),
            Finger(gates[1], width, length), Terminal(outer)]


def foot(gate, node, supply="VSS", width=WIDTH, length=LENGTH):
    """The evaluation foot between the stack's node and the supply."""
    return [Terminal(node), Finger(gate, width, length), Terminal(supply)]
