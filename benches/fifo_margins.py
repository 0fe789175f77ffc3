# ------------------------------------------------------------------------------
# fifo_margins.py  One-sided margins of a lookahead FIFO's waveforms
# ------------------------------------------------------------------------------

import math
import tomllib

import numpy

STAGES     = 10
BITS       = 4
PINS       = ("pc", "evalb", "x0", "x1", "z0", "z1")
NODES      = ("x0", "x1")
RAILS      = ("z0", "z1")   # false and true output rail at the detector
HALF       = 0.5   # PC, EVALB and the rails, of supply
PRECHARGED = 0.9   # X0 and X1, of supply
PICO       = 1e12  # ps in one second

# Capture table, the detector that sees each style's rails
CAPTURE_KEYS = ("capture_ps", "shrink_ps", "t_detect_rise_ps", "t_detect_fall_ps")
POSITIVE     = ("capture_ps", "t_detect_rise_ps", "t_detect_fall_ps")
DETECTORS    = {"lp31": "detector"}

# Compare margins to 1 fs, the time step of wrdata's eight decimals from 100 ns
# up, so that equal margins tie instead of differing in rounding noise
TIE_DECIMALS = 3


class MarginError(ValueError):
    """A waveform that gives no trustworthy margin."""


# Vector names after time, as the token deck writes them
def vector_names():
    names = ["supply"]
    for stage in range(1, STAGES + 1):
        for bit in range(BITS):
            names += [f"{pin}_{stage}_{bit}" for pin in PINS]
    return names


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def names_line(line, where):
    names = line.split()
    if not names:
        raise MarginError(f"{where}: no names line")
    if names[0] != "time":
        raise MarginError(f"{where}: first name {names[0]!r} is not time")
    names = names[1:]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MarginError(f"{where}: vector {repeated[0]} named twice")
    missing = [name for name in vector_names() if name not in names]
    if missing:
        raise MarginError(f"{where}: no vector {missing[0]}")
    unknown = sorted(set(names) - set(vector_names()))
    if unknown:
        raise MarginError(f"{where}: unknown vector {unknown[0]}")
    return ["time"] + names


def row(line, width, where):
    fields = line.split()
    if len(fields) != width:
        raise MarginError(f"{where}: {len(fields)} fields, the names line has {width}")
    try:
        values = numpy.array([float(field) for field in fields])
    except ValueError:
        wrong = next(field for field in fields if not number(field))
        raise MarginError(f"{where}: {wrong!r} is not a number") from None
    if not numpy.isfinite(values).all():
        raise MarginError(f"{where}: a value is not finite")
    return values


def number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_waves(path):
    """(time in ps, {name: volts}) of a wrdata file written with its names line."""
    rows = []
    try:
        with open(path, encoding="ascii") as file:
            first = file.readline()
            if not first:
                raise MarginError(f"waveform {path} is empty")
            names = names_line(first, f"{path}:1")

            # Take a last line without its newline as truncated. A cut can fall
            # inside a number and leave a row that still parses.
            for line_number, line in enumerate(file, 2):
                where = f"{path}:{line_number}"
                if not line.endswith("\n"):
                    raise MarginError(f"{where}: last line is truncated")
                rows.append(row(line, len(names), where))
    except FileNotFoundError:
        raise MarginError(f"waveform {path} is missing") from None
    except UnicodeDecodeError:
        raise MarginError(f"waveform {path} is not ASCII text") from None
    except OSError as error:
        raise MarginError(f"waveform {path}: {error.strerror}") from None
    if len(rows) < 2:
        raise MarginError(f"waveform {path} holds {len(rows)} time points, fewer than two")

    # Time order and supply
    table = numpy.vstack(rows)
    back = numpy.flatnonzero(numpy.diff(table[:, 0]) < 0)
    if len(back):
        raise MarginError(f"{path}:{back[0] + 3}: time goes back")
    waves = dict(zip(names[1:], table[:, 1:].T))
    low = numpy.flatnonzero(waves["supply"] <= 0)
    if len(low):
        raise MarginError(f"{path}:{low[0] + 2}: supply {waves['supply'][low[0]]:g} V is not positive")
    return table[:, 0] * PICO, waves


# ------------------------------------------------------------------------------
# Capture table
# ------------------------------------------------------------------------------

def capture_time(path, style, corner):
    """Capture time in ps of the detector that sees a style's rails, at a corner."""
    if style not in DETECTORS:
        raise MarginError(f"capture table {path}: no detector for style {style}")
    table = DETECTORS[style]
    try:
        with open(path, "rb") as file:
            document = tomllib.load(file)
    except FileNotFoundError:
        raise MarginError(f"capture table {path} is missing") from None
    except OSError as error:
        raise MarginError(f"capture table {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MarginError(f"capture table {path} is not TOML: {error}") from None

    # Table and corner
    if not isinstance(document.get(table), dict):
        raise MarginError(f"capture table {path}: no table {table}")
    figures = document[table].get(corner)
    if not isinstance(figures, dict):
        raise MarginError(f"capture table {path}: no table {table}.{corner}")

    # Every key a finite number, a bool being no number
    where = f"capture table {path}: {table}.{corner}"
    for key in CAPTURE_KEYS:
        if key not in figures:
            raise MarginError(f"{where} has no {key}")
        value = figures[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(f"{where}: {key} = {value!r} is not a finite number")
        if key in POSITIVE and value <= 0:
            raise MarginError(f"{where}: {key} = {value!r} is not positive")
    unknown = sorted(set(figures) - set(CAPTURE_KEYS))
    if unknown:
        raise MarginError(f"{where}: unknown key {unknown[0]}")
    return float(figures["capture_ps"])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, offset):
    """(rises, falls) of a wave through a level, offset being wave - level.

    Each time is interpolated linearly between the two samples around it. A
    sample on the level counts as above it, so rises and falls alternate."""
    above = offset >= 0
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    fraction = -offset[edges] / (offset[edges + 1] - offset[edges])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    rising = above[edges + 1]
    return times[rising], times[~rising]


def first(times, after, end, name, where):
    """First of the sorted times after one time and before another, which must exist."""
    index = numpy.searchsorted(times, after, side="right")
    if index < len(times) and times[index] < end:
        return float(times[index])
    limit = "the end of the waveform" if end == math.inf else f"the next PC rise at {end:.1f} ps"
    raise MarginError(f"{where}: no {name} after {after:.1f} ps before {limit}")


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def gate_margins(time, waves, stage, bit, release, count):
    """[(takeover, precharge window)] of one gate, token by token, in ps."""
    supply = waves["supply"]
    wave   = lambda pin: waves[f"{pin}_{stage}_{bit}"]
    pc_rises, pc_falls       = crossings(time, wave("pc") - HALF * supply)
    evalb_rises, evalb_falls = crossings(time, wave("evalb") - HALF * supply)
    x_offsets = {node: wave(node) - PRECHARGED * supply for node in NODES}
    x_rises   = {node: crossings(time, offset)[0] for node, offset in x_offsets.items()}

    # Anchors, one PC rise per token after the release
    anchors = pc_rises[pc_rises > release]
    if len(anchors) < count:
        raise MarginError(f"stage {stage} bit {bit} token {len(anchors)}: no PC rise, "
                          f"{len(anchors)} after the release for {count} tokens")
    anchors = anchors[:count]

    found = []
    for token, anchor in enumerate(anchors):
        where = f"stage {stage} bit {bit} token {token}"
        end   = anchors[token + 1] if token + 1 < count else math.inf

        # Controls
        # Search the EVALB rise up to the end. It follows D(N+2) falling,
        # which may come after stage N+1 has evaluated the next token early
        # and so after the next anchor.
        pc_fall    = first(pc_falls, anchor, end, "PC fall", where)
        evalb_fall = first(evalb_falls, anchor, end, "EVALB fall", where)
        evalb_rise = first(evalb_rises, evalb_fall, math.inf, "EVALB rise", where)

        # Take the later node when both were low at the anchor. The gate has
        # precharged only once both are up, and one node alone would hide it.
        low = [node for node in NODES if numpy.interp(anchor, time, x_offsets[node]) < 0]
        if not low:
            raise MarginError(f"{where}: no X0 or X1 below 90 % at the PC rise at {anchor:.1f} ps")
        precharged = max(first(x_rises[node], anchor, end, f"{node.upper()} rise through 90 %", where)
                         for node in low)

        found.append((evalb_rise - pc_fall, evalb_fall - precharged))
    return found


def stage_spacers(time, waves, stage, release):
    """[(token, spacer)] of one stage's rails at its detector after the release, in ps.

    Word k is complete once every bit has a rail that rose after word k - 1
    was complete. Spacer k runs from the last rail of word k falling to the
    first rail of word k + 1 rising, both through half the supply, and is
    negative where the two overlap."""
    supply = waves["supply"]
    events = []
    for bit in range(BITS):
        for rail in RAILS:
            name   = f"{rail}_{stage}_{bit}"
            offset = waves[name] - HALF * supply
            if numpy.interp(release, time, offset) >= 0:
                raise MarginError(f"stage {stage}: {name} is high at the release at {release:.1f} ps")
            rises, falls = crossings(time, offset)
            events += [(float(at), True, bit, name) for at in rises[rises > release]]
            events += [(float(at), False, bit, name) for at in falls[falls > release]]

    # Falls before rises at one time, so that an old rail falling as the next
    # word completes counts as fallen
    events.sort(key=lambda event: event[:2])

    # Words, each rail of the old one falling before the next one is complete
    found      = []
    old, fresh = {}, {}   # rail name: bit
    last_fall  = first_rise = None
    words      = 0
    for at, rising, bit, name in events:
        if not rising:
            if name not in old:
                raise MarginError(f"stage {stage} token {words}: {name} falls at {at:.1f} ps "
                                  f"before its word is complete")
            del old[name]
            last_fall = at
            continue
        fresh[name] = bit
        if first_rise is None:
            first_rise = at
        if len(set(fresh.values())) < BITS:
            continue
        if old:
            raise MarginError(f"stage {stage} token {words - 1}: no fall of {min(old)} before the next word "
                              f"is complete at {at:.1f} ps")
        if words:
            found.append((words - 1, first_rise - last_fall))
        old, fresh, first_rise = fresh, {}, None
        words += 1

    # Run's end. A next word begun counts its spacer whether or not it is
    # complete. A word still held, or no next word, leaves no spacer.
    if first_rise is not None and old:
        raise MarginError(f"stage {stage} token {words - 1}: no fall of {min(old)} before the end of the "
                          f"waveform, the next word began at {first_rise:.1f} ps")
    if first_rise is not None and words:
        found.append((words - 1, first_rise - last_fall))
    return found


def margins(path, release, count, capture):
    """{name: value} of the least takeover and precharge window of every twin,
    and of the least spacer at every detector over its capture time.

    release is the log's release time in ps, count its number of tokens and
    capture the detector's capture time at the log's corner in ps."""
    time, waves = read_waves(path)
    takeovers, windows, spacers = [], [], []
    for stage in range(1, STAGES + 1):
        for bit in range(BITS):
            for token, (takeover, window) in enumerate(gate_margins(time, waves, stage, bit, release, count)):
                takeovers.append((round(takeover, TIE_DECIMALS), stage, token, takeover))
                windows.append((round(window, TIE_DECIMALS), stage, token, window))
        for token, spacer in stage_spacers(time, waves, stage, release):
            spacers.append((round(spacer, TIE_DECIMALS), stage, token))
    if not spacers:
        raise MarginError(f"{path}: no spacer between two words at any stage")

    # Least of each, ties to the lowest stage, then the lowest token, by tuple order
    _, takeover_stage, takeover_token, takeover = min(takeovers)
    _, window_stage, window_token, window       = min(windows)
    spacer, spacer_stage, spacer_token          = min(spacers)
    return {
        "takeover_margin_ps":     takeover,
        "takeover_stage":         takeover_stage,
        "takeover_token":         takeover_token,
        "precharge_window_ps":    window,
        "precharge_window_stage": window_stage,
        "precharge_window_token": window_token,
        "spacer_capture_ratio":   spacer / capture,   # spacer in whole fs
        "spacer_capture_stage":   spacer_stage,
        "spacer_capture_token":   spacer_token,
        "spacer_ps":              spacer,
    }
