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
