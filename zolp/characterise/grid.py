# ------------------------------------------------------------------------------
# grid.py  Table indices, thresholds and timing of the sweeps
# ------------------------------------------------------------------------------

# Thresholds, share of VDD, as the Liberty files state them
DELAY_THRESHOLD = 0.5
SLEW_LOWER      = 0.2
SLEW_UPPER      = 0.8

# Input slew index, 20 to 80 percent, ns
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)

# Output load index, pF, by drive strength
LOADS = {
    1: (0.001, 0.0025, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16),
    2: (0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32),
}

# Edges that only lead to the measured state
QUICK_SLEW = 0.05        # ns, 20 to 80 percent

# Settling after each edge, ns; grows with the load on a drive-1 output
SETTLE_BASE    = 1.5
SETTLE_PER_PF  = 30.0    # ns per pF and drive


def ramp(slew):
    """Full straight-ramp time of an input with this 20 to 80 percent slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def settle(load, drive):
    return SETTLE_BASE + SETTLE_PER_PF * load / drive


def loads(drive):
    if drive not in LOADS:
        raise ValueError(f"no load index for drive {drive}")
    return LOADS[drive]
