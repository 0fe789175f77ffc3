# ------------------------------------------------------------------------------
# test_fifo_margins.py  Takeover and precharge window of the lookahead twins
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy
import pytest

from conftest import printed_figures as figures

ROOT    = pathlib.Path(__file__).resolve().parents[1]
POST    = ROOT / "benches" / "fifo_post.py"
STAGES  = 10
BITS    = 4
TOKENS  = [5, 5, 0xa]
VDD     = 3.3
RAMP    = 40     # ps, each edge from rail to rail
RELEASE = 1000
FIRST   = 3000   # first PC rise after the release
CYCLE   = 2000
END     = FIRST + CYCLE * len(TOKENS) + 1000

# Edges of each token after its PC rise, ps. X rises through 90 % and the
# controls through 50 %. The node that evaluated falls 500 ps before.
EDGES = {
    "pc_rise":    0,
    "precharged": 180,
    "evalb_fall": 290,
    "pc_fall":    700,
    "evalb_rise": 900,
    "evaluation": -500,
    "peak":       VDD,
    "other":      None,   # 90 % of the other node when both evaluated
}
TAKEOVER = EDGES["evalb_rise"] - EDGES["pc_fall"]      # 200 ps
WINDOW   = EDGES["evalb_fall"] - EDGES["precharged"]   # 110 ps

TOKEN_FIGURES = {"tokens_delivered": 3, "tokens_in_order": 3, "token_errors": 0, "phantom_tokens": 0,
                 "cycle_ns": 2.0}
MARGIN_NAMES  = ("takeover_margin_ps", "takeover_stage", "takeover_token", "precharge_window_ps",
                 "precharge_window_stage", "precharge_window_token")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

class Wave:
    """Piecewise-linear wave of ramps, each RAMP long."""

    def __init__(self, level):
        self.points = [(0, level)]

    def to(self, level, at, fraction=0.5):
        """Ramp to level, passing fraction of the swing at time at."""
        begin = at - fraction * RAMP
        assert begin >= self.points[-1][0]
        self.points += [(begin, self.points[-1][1]), (begin + RAMP, level)]


def gate(stage, bit, changes, early):
    """{pin: Wave} of one twin through every token."""
    pc, evalb = Wave(VDD), Wave(VDD)
    nodes = {"x0": Wave(VDD), "x1": Wave(VDD)}

    # PC from the reset, high unless a rise near the release is asked for
    if early and early[0] == (stage, bit):
        pc = Wave(0)
        pc.to(VDD, RELEASE + early[1])
    pc.to(0, RELEASE + 200)

    # Tokens, X0 evaluating for even ones and X1 for odd ones
    for token in range(len(TOKENS)):
        edges  = dict(EDGES, **changes.get((stage, bit, token), {}))
        anchor = FIRST + CYCLE * token
        if edges["evaluation"] is not None:
            node, other = ("x0", "x1") if token % 2 == 0 else ("x1", "x0")
            nodes[node].to(0, anchor + edges["evaluation"])
            if edges["other"] is not None:
                nodes[other].to(0, anchor + edges["evaluation"])
            nodes[node].to(edges["peak"], anchor + edges["precharged"], 0.9)
            if edges["other"] is not None:
                nodes[other].to(VDD, anchor + edges["other"], 0.9)
        if edges["pc_rise"] is not None:
            pc.to(VDD, anchor + edges["pc_rise"])
            if edges["pc_fall"] is not None:
                pc.to(0, anchor + edges["pc_fall"])
        if edges["evalb_fall"] is not None:
            evalb.to(0, anchor + edges["evalb_fall"])
            if edges["evalb_rise"] is not None:
                evalb.to(VDD, anchor + edges["evalb_rise"])
    return {"pc": pc, "evalb": evalb, **nodes}


def wave_text(changes=None, early=None):
    """wrdata text of every twin, on the union of their breakpoints."""
    changes = changes or {}
    waves   = {"supply": Wave(VDD)}
    for stage in range(1, STAGES + 1):
        for bit in range(BITS):
            for pin, wave in gate(stage, bit, changes, early).items():
                waves[f"{pin}_{stage}_{bit}"] = wave

    # Sample each wave at every breakpoint, which keeps its crossings exact
    times = numpy.unique([time for wave in waves.values() for time, level in wave.points] + [END])
    columns = [times * 1e-12]
    for wave in waves.values():
        points = wave.points + [(END, wave.points[-1][1])]
        columns.append(numpy.interp(times, [time for time, level in points], [level for time, level in points]))
    lines = [" " + "".join(f"{name:<16s}" for name in ["time", *waves])]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in numpy.transpose(columns)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def log_text():
    lines = [f"style lp31 corner tt tokens {len(TOKENS)}", f"release {RELEASE}"]
    lines += [f"drive {index} {token:x} {RELEASE + 500 + 100 * index}" for index, token in enumerate(TOKENS)]
    lines += [f"word {token:x} {token ^ 0xf:x} {FIRST + 1000 + CYCLE * index}"
              for index, token in enumerate(TOKENS)]
    return "\n".join(lines) + "\n"


def write_run(folder, waves):
    (folder / "tokens.hex").write_text("// test tokens\n" + "".join(f"{token:x}\n" for token in TOKENS))
    (folder / "fifo_env.txt").write_text(log_text())
    if waves is not None:
        (folder / "fifo_margins.txt").write_text(waves)


def post(tmp_path, waves, margins=True):
    write_run(tmp_path, waves)
    options = ["--margins"] if margins else []
    return subprocess.run([sys.executable, POST, tmp_path / "tokens.hex", "--log", tmp_path / "fifo_env.txt",
                           *options], cwd=ROOT, capture_output=True, text=True)


def margins(result):
    found = figures(result)
    assert {name: found.pop(name) for name in TOKEN_FIGURES} == TOKEN_FIGURES
    assert tuple(found) == MARGIN_NAMES
    return found


def least(result, margin):
    """(value, stage, token) of one margin."""
    found = margins(result)
    if margin == "takeover":
        return found["takeover_margin_ps"], found["takeover_stage"], found["takeover_token"]
    return found["precharge_window_ps"], found["precharge_window_stage"], found["precharge_window_token"]


# Token figures on stdout, then one line of failure
def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout.splitlines() == [f"{name} = {value:.4f}" if name == "cycle_ns" else f"{name} = {value}"
                                          for name, value in TOKEN_FIGURES.items()]
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr


# Each margin made smaller by delaying one edge
def shorten(margin, by):
    if margin == "takeover":
        return {"pc_fall": EDGES["pc_fall"] + by}
    return {"precharged": EDGES["precharged"] + by}


# ------------------------------------------------------------------------------
# Hand calculation, least values and ties
# ------------------------------------------------------------------------------

# Takeover 900 - 700 = 200 ps, window 290 - 180 = 110 ps, equal at every gate
def test_hand_calculation(tmp_path):
    found = margins(post(tmp_path, wave_text()))
    assert found["takeover_margin_ps"] == pytest.approx(200, abs=0.5)
    assert found["precharge_window_ps"] == pytest.approx(110, abs=0.5)
    assert (found["takeover_stage"], found["takeover_token"]) == (1, 0)
    assert (found["precharge_window_stage"], found["precharge_window_token"]) == (1, 0)


# Stage 1 token 2 and stage 10 token 1 shortened by unequal amounts, in both orders
@pytest.mark.parametrize("margin", ["takeover", "window"])
@pytest.mark.parametrize("first_by, last_by, stage, token", [(50, 30, 1, 2), (30, 50, 10, 1)],
                         ids=["first_stage", "last_stage"])
def test_least_over_stages_and_tokens(tmp_path, margin, first_by, last_by, stage, token):
    changes = {(1, 1, 2): shorten(margin, first_by), (10, 3, 1): shorten(margin, last_by)}
    base = TAKEOVER if margin == "takeover" else WINDOW
    value, *where = least(post(tmp_path, wave_text(changes)), margin)
    assert value == pytest.approx(base - 50, abs=0.5)
    assert where == [stage, token]


# Three equal least values, stage order coming before token order
@pytest.mark.parametrize("margin", ["takeover", "window"])
def test_tie_goes_to_the_first_stage_then_token(tmp_path, margin):
    changes = {key: shorten(margin, 40) for key in [(3, 2, 2), (6, 0, 0), (3, 3, 1)]}
    assert least(post(tmp_path, wave_text(changes)), margin)[1:] == (3, 1)


# Margins compared to 1 fs, 0.4 fs apart tying and 2 fs apart not
@pytest.mark.parametrize("margin", ["takeover", "window"])
@pytest.mark.parametrize("apart, stage", [(0.0004, 3), (0.002, 6)], ids=["tie", "apart"])
def test_tie_resolution(tmp_path, margin, apart, stage):
    changes = {(3, 2, 1): shorten(margin, 40), (6, 0, 0): shorten(margin, 40 + apart)}
    assert least(post(tmp_path, wave_text(changes)), margin)[1:] == (stage, 1 if stage == 3 else 0)


# One picosecond either side of zero
@pytest.mark.parametrize("margin", ["takeover", "window"])
@pytest.mark.parametrize("expected", [-1, 1], ids=["below", "above"])
def test_margin_near_zero(tmp_path, margin, expected):
    base = TAKEOVER if margin == "takeover" else WINDOW
    result = post(tmp_path, wave_text({(5, 2, 1): shorten(margin, base - expected)}))
    value, *where = least(result, margin)
    assert value == pytest.approx(expected, abs=0.05)
    assert where == [5, 1]
    name = "takeover_margin_ps" if margin == "takeover" else "precharge_window_ps"
    assert f"{name} = {expected:.1f}\n" in result.stdout


# Both nodes low at the PC rise, the later one setting the window, in both orders
@pytest.mark.parametrize("own, other", [(200, 240), (240, 200)], ids=["other_later", "own_later"])
def test_later_of_two_low_nodes(tmp_path, own, other):
    changes = {(4, 1, 1): {"precharged": own, "other": other}}
    assert least(post(tmp_path, wave_text(changes)), "window") == (pytest.approx(WINDOW - 60, abs=0.5), 4, 1)


# ------------------------------------------------------------------------------
# Limits of a token's cycle
# ------------------------------------------------------------------------------

# EVALB of token 0 rising 1 ps before and 1 ps after the next PC rise, both
# measured, with PC falling 150 ps before it
@pytest.mark.parametrize("offset", [-1, 1], ids=["before", "after"])
def test_evalb_rise_near_the_next_anchor(tmp_path, offset):
    late = {"evalb_rise": CYCLE + offset, "pc_fall": CYCLE + offset - 150}
    result = post(tmp_path, wave_text({(8, 1, 0): late}))
    assert least(result, "takeover") == (pytest.approx(150, abs=0.5), 8, 0)


# A PC rise 1 ps before the release is left out, 1 ps after it is token 0
@pytest.mark.parametrize("offset", [-1, 1], ids=["before", "after"])
def test_pc_rise_near_the_release(tmp_path, offset):
    result = post(tmp_path, wave_text(early=((2, 0), offset)))
    if offset > 0:
        fails(result, "stage 2 bit 0 token 0: no EVALB fall")
    else:
        assert least(result, "window") == (pytest.approx(WINDOW, abs=0.5), 1, 0)


# ------------------------------------------------------------------------------
# Missing edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, change, reason", [
    ((4, 0, 2), {"evalb_rise": None},              "stage 4 bit 0 token 2: no EVALB rise after 7290.0 ps "
                                                   "before the end of the waveform"),
    ((7, 1, 1), {"peak": 0.85 * VDD},              "stage 7 bit 1 token 1: no X1 rise through 90 %"),
    ((2, 3, 1), {"evaluation": None},              "stage 2 bit 3 token 1: no X0 or X1 below 90 %"),
    ((9, 2, 2), {"pc_rise": None},                 "stage 9 bit 2 token 2: no PC rise, 2 after the release"),
    ((9, 2, 2), {"pc_fall": None},                 "stage 9 bit 2 token 2: no PC fall"),
    ((6, 0, 1), {"evalb_fall": None},              "stage 6 bit 0 token 1: no EVALB fall"),
], ids=["evalb_rise", "x_below_90", "no_x_low", "pc_rise", "pc_fall", "evalb_fall"])
def test_missing_edge_fails(tmp_path, key, change, reason):
    fails(post(tmp_path, wave_text({key: change})), reason)


# ------------------------------------------------------------------------------
# Missing and garbled waveform files
# ------------------------------------------------------------------------------

def column_dropped(text, name):
    rows = [line.split() for line in text.splitlines()]
    index = rows[0].index(name)
    return "".join(" ".join(row[:index] + row[index + 1:]) + "\n" for row in rows)


def field_dropped(text, line):
    lines = text.splitlines()
    lines[line] = lines[line].rsplit(" ", 1)[0]
    return "\n".join(lines) + "\n"


def field_replaced(text, line, index, value):
    lines = text.splitlines()
    fields = lines[line].split()
    fields[index] = value
    lines[line] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble, reason", [
    (lambda text: "",                                           "is empty"),
    (lambda text: field_replaced(text, 5, 7, "x3.3"),           "'x3.3' is not a number"),
    (lambda text: field_replaced(text, 5, 7, "nan"),            "not finite"),
    (lambda text: field_dropped(text, 5),                       "fifo_margins.txt:6: 161 fields, the names line"),
    (lambda text: column_dropped(text, "evalb_6_2"),            "no vector evalb_6_2"),
    (lambda text: text.replace(" x1_3_3 ", " x1_3_2 ", 1),      "vector x1_3_2 named twice"),
    (lambda text: text.replace(" pc_7_1 ", " pc_11_1 ", 1),     "no vector pc_7_1"),
    (lambda text: text.split("\n", 1)[1],                       "first name '0.00000000e+00' is not time"),
    (lambda text: text[:-1],                                    "last line is truncated"),
    (lambda text: field_replaced(text, 4, 0, "1e-15"),          "fifo_margins.txt:5: time goes back"),
    (lambda text: field_replaced(text, 3, 1, "0"),              "supply 0 V is not positive"),
    (lambda text: "".join(text.splitlines(True)[:2]),           "fewer than two"),
], ids=["empty", "not_a_number", "nan", "short_row", "missing_name", "repeated_name", "renamed", "no_names",
        "truncated", "time_back", "supply", "one_row"])
def test_garbled_waveform_fails(tmp_path, garble, reason):
    fails(post(tmp_path, garble(wave_text())), reason)


def test_unknown_vector_fails(tmp_path):
    rows = wave_text().splitlines()
    extra = [rows[0] + " pc_11_0"] + [row + " 0.0" for row in rows[1:]]
    fails(post(tmp_path, "\n".join(extra) + "\n"), "unknown vector pc_11_0")


def test_missing_waveform_fails(tmp_path):
    fails(post(tmp_path, None), "fifo_margins.txt is missing")


# ------------------------------------------------------------------------------
# Folders and the option
# ------------------------------------------------------------------------------

def test_waveform_from_signoff_dir(tmp_path):
    write_run(tmp_path, wave_text())
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, POST, tmp_path / "tokens.hex", "--margins"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert margins(run)["takeover_margin_ps"] == pytest.approx(TAKEOVER, abs=0.5)


def test_without_the_option_the_waveform_is_not_read(tmp_path):
    assert figures(post(tmp_path, "garbled\n", margins=False)) == TOKEN_FIGURES
