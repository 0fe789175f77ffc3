# ------------------------------------------------------------------------------
# keeper.py  Weak full keeper of a dynamic node
# ------------------------------------------------------------------------------

from zolp.pcells.mos import Finger, Terminal

WIDTH  = 0.30    # one contact, Cnt.a plus twice Cnt.c
LENGTH = 0.60    # weak against the precharge and the pull-down


def nmos(gate, node, reverse=False, width=WIDTH, length=LENGTH):
    """NMOS half, node to VSS, with exactly one contact on its drain."""
    items = [Terminal("VSS"), Finger(gate, width, length), Terminal(node, contacts=1)]
    return items[::-1] if reverse else items


def pmos(gate, node, reverse=False, width=WIDTH, length=LENGTH):
    """PMOS half, VDD to node, with exactly one contact on its drain."""
    items = [Terminal("VDD"), Finger(gate, width, length), Terminal(node, contacts=1)]
    return items[::-1] if reverse else items
