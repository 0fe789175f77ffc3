# ------------------------------------------------------------------------------
# measure.py  Delay, slew, energy and charge from one transient
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

from zolp.characterise import grid

SETTLED = 0.02   # share of VDD that an output may still lie off its rail at the end


@dataclasses.dataclass(frozen=True)
class Point:
    delay:  float   # ns
    slew:   float   # ns, 20 to 80 percent
    energy: float   # pJ drawn from VDD, leakage left out
    charge: float   # pC delivered by the switching input's source


def crossings(time, volts, level, rising):
    """Times at which the wave crosses level in the given direction, linearly interpolated."""
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * (-over[at]) / (over[at + 1] - over[at])


def integral(time, amperes, start):
    """Charge delivered after start, less the standing current at the end."""
    keep = time >= start
    flow = amperes[keep] - amperes[-1]
    return float(np.trapezoid(flow, time[keep]))


def point(wave, vdd, start, rising_input, rising_output):
    """Measure one grid point. wave holds time (ns) and in, out, ivdd, iin (V, mA)."""
    time, vin, vout = wave["time"], wave["in"], wave["out"]

    # Completeness
    if len(time) < 3 or not all(np.isfinite(values).all() for values in wave.values()):
        raise ValueError("the wave is empty or holds a non-number")
    end = vdd if rising_output else 0.0
    if abs(vout[-1] - end) > SETTLED * vdd:
        raise ValueError(f"the output ends at {vout[-1]:.3f} V, not settled at {end:g} V")

    # Input reference
    window = time >= start
    middle = crossings(time[window], vin[window], grid.DELAY_THRESHOLD * vdd, rising_input)
    if len(middle) != 1:
        raise ValueError(f"the input crosses its threshold {len(middle)} times after {start:g} ns")

    # Output crossings, the last of each, after the input ramp begins
    found = {}
    for name, share in (("middle", grid.DELAY_THRESHOLD), ("lower", grid.SLEW_LOWER), ("upper", grid.SLEW_UPPER)):
        times = crossings(time[window], vout[window], share * vdd, rising_output)
        if not len(times):
            raise ValueError(f"the output never crosses {share:.0%} of VDD")
        found[name] = times[-1]

    # Energy and charge, milliamperes times nanoseconds give picocoulombs
    energy = -vdd * integral(time, wave["ivdd"], start)
    charge = -integral(time, wave["iin"], start)
    return Point(found["middle"] - middle[0], abs(found["upper"] - found["lower"]), energy, charge)
