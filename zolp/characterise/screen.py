# ------------------------------------------------------------------------------
# screen.py  Side states screened at a few points before the sweep
# ------------------------------------------------------------------------------

# Margin of the screen. A side state is swept over the whole grid if its delay
# or slew comes within 3 % or 2 ps, whichever is larger, of the slowest state
# at any screening point. The margin covers the largest shrink of a state's
# gap between the screening points and the rest of the grid seen on
# zolp_dand2_1, 1.2 ps or under 2 % of that gap.
RELATIVE = 0.03
ABSOLUTE = 0.002         # ns

# Alike states. Where every state lies within sign-off's rebuilt limit of the
# slowest, the point cannot tell them apart, and the margin there narrows to
# the solver's own error. At large loads the output stage sets the slew, and
# every state of an arc then lies within about 1 ps of 380 ps; the full
# margin would keep them all and save nothing.
ALIKE_RELATIVE = 0.01
ALIKE_ABSOLUTE = 0.0005  # ns
TIE            = 0.0003  # ns, error of reltol 1e-5 against 1e-6, see deck.OPTIONS

# Twins. Kept states that agree within TIE at every screening point are one
# state to the solver; only the most pessimistic is swept, and the others
# take its values at the points they were not screened at. Against sweeps of
# every kept state of zolp_dand2_1, zolp_dand2la_1, zolp_ac2_1 and
# zolp_c2s_1 at tt and ss, that left every delay and slew of the grid at
# most 0.12 ps under the slowest state, and it halved their sweep points.

FIELDS = ("delay", "slew")


def points(slews, loads):
    """The four corners of the slew by load grid and its centre, as (row, column)."""
    last_row, last_column = len(slews) - 1, len(loads) - 1
    chosen = {(0, 0), (0, last_column), (last_row, 0), (last_row, last_column), (last_row // 2, last_column // 2)}
    return sorted(chosen)


def margin(slowest):
    return max(RELATIVE * slowest, ABSOLUTE)


def alike(slowest):
    return max(ALIKE_RELATIVE * slowest, ALIKE_ABSOLUTE)


def pessimism(screen, at):
    return sum(getattr(screen[point], field) for point in at for field in FIELDS)


def twins(screens, at, chosen):
    """Groups of the chosen states that agree within TIE in delay and slew at
    every screening point, the most pessimistic state of each group first."""
    order = sorted(chosen, key=lambda state: (-pessimism(screens[state], at), state))
    groups = []
    for state in order:
        for group in groups:
            first = screens[group[0]]
            if all(abs(getattr(screens[state][point], field) - getattr(first[point], field)) <= TIE
                   for point in at for field in FIELDS):
                group.append(state)
                break
        else:
            groups.append([state])
    return [tuple(group) for group in groups]


def kept(screens, at):
    """Side states to sweep, from their {(row, column): measure.Point} at the screening points."""
    if not screens:
        raise ValueError("no side state to screen")
    chosen = set()
    for point in at:
        for field in FIELDS:
            values = [getattr(screen[point], field) for screen in screens]
            slowest = max(values)
            within = TIE if min(values) >= slowest - alike(slowest) else margin(slowest)
            chosen |= {state for state, value in enumerate(values) if value >= slowest - within}
    return sorted(chosen)
