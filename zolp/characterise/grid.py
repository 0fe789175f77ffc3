# ------------------------------------------------------------------------------
# grid.py  Table indices, thresholds and timing of the sweeps
# ------------------------------------------------------------------------------

# Thresholds, share of VDD, as the Liberty files state them
DELAY_THRESHOLD = 0.5
SLEW_LOWER      = 0.2
SLEW_UPPER      = 0.8

# Loads. A drive-1 output in the FIFOs carries at most four gate pins of
# 2.6 to 5.1 fF (PC(N) to four zolp_dand2_1, NOT D(N+2) to four EVALB inputs)
# plus up to about 20 fF of routed wire, so about 40 fF. Its index runs from
# 1 fF, under one pin, to 80 fF, twice that. zolp_buf_2 drives the block's
# output ports through the longest wires, so its index doubles.
LOADS = {
    1: (0.001, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08),      # pF
    2: (0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16),
}

# Input slews, 20 to 80 percent. A drive-1 output at 40 fF makes 0.16 to
# 0.28 ns at tt and 0.23 to 0.48 ns at ss, and 0.91 ns at its last load at ss.
# The index runs from 20 ps, as fast as a lightly loaded output, to 1.6 ns, for
# that edge and for block inputs driven from outside.
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)               # ns

# Edges that only lead to the measured state
QUICK_SLEW = 0.05        # ns, 20 to 80 percent

# Settling after each edge, ns
SETTLE_BASE    = 1.5
SETTLE_PER_PF  = 30.0    # per pF of load on a drive-1 output


def ramp(slew):
    """Full straight-ramp time of an input with this 20 to 80 percent slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def settle(load, drive):
    return SETTLE_BASE + SETTLE_PER_PF * load / drive


def loads(drive):
    if drive not in LOADS:
        raise ValueError(f"no load index for drive {drive}")
    return LOADS[drive]


def points(slews, loads):
    """Every (row, column) of a slew by load table, row by row."""
    return [(row, column) for row in range(len(slews)) for column in range(len(loads))]
