# ------------------------------------------------------------------------------
# test_fifo_margins.py  Twin margins and spacer capture of a lookahead FIFO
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

# Output rails through 50 % after each token's PC rise, by bit, ps. Bit 0
# rises first and bit 3 falls last, so the spacer is 2000 - 400 - 260 ps.
RAIL_RISES = (-400, -390, -380, -370)
RAIL_FALLS = (200, 220, 240, 260)
SPACER     = CYCLE + RAIL_RISES[0] - RAIL_FALLS[-1]   # 1340 ps

# Capture times of the test tables, ps
CAPTURE = {"tt": 1000.0, "ss": 1340.0}

TOKEN_FIGURES = {"tokens_delivered": 3, "tokens_in_order": 3, "token_errors": 0, "phantom_tokens": 0,
                 "cycle_ns": 2.0}
MARGIN_NAMES  = ("takeover_margin_ps", "takeover_stage", "takeover_token", "precharge_window_ps",
                 "precharge_window_stage", "precharge_window_token", "spacer_capture_ratio",
                 "spacer_capture_stage", "spacer_capture_token", "spacer_ps")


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


def gate(stage, bit, changes, early, late):
    """{pin: Wave} of one twin and its output rails through every token."""
    pc, evalb = Wave(VDD), Wave(VDD)
    nodes = {"x0": Wave(VDD), "x1": Wave(VDD)}
    rails = {"z0": Wave(0), "z1": Wave(0)}

    # PC from the reset, high unless a rise near the release is asked for
    if early and early[0] == (stage, bit):
        pc = Wave(0)
        pc.to(VDD, RELEASE + early[1])
    pc.to(0, RELEASE + 200)

    # Tokens, X0 evaluating for even ones and X1 for odd ones
    for token in range(len(TOKENS)):
        edges  = {**EDGES, "rail_rise": RAIL_RISES[bit], "rail_fall": RAIL_FALLS[bit],
                  **changes.get((stage, bit, token), {})}
        anchor = FIRST + CYCLE * token

        # Output rail of the bit's value. One never risen stays low and one
        # never fallen stays high, its later ramps to the same level flat.
        rail = rails["z1" if TOKENS[token] >> bit & 1 else "z0"]
        if edges["rail_rise"] is not None:
            rail.to(VDD, anchor + edges["rail_rise"])
        if edges["rail_fall"] is not None:
            rail.to(0, anchor + edges["rail_fall"])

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

    # False rail rising after the last token, a word begun as the run ends
    if (stage, bit) in late:
        rails["z0"].to(VDD, late[stage, bit])
    return {"pc": pc, "evalb": evalb, **nodes, **rails}


def wave_text(changes=None, early=None, late=None):
    """wrdata text of every twin and its rails, on the union of their breakpoints.

    late gives the times at which the false rails of some (stage, bit) rise
    after the last token."""
    changes, late = changes or {}, late or {}
    waves = {"supply": Wave(VDD)}
    for stage in range(1, STAGES + 1):
        for bit in range(BITS):
            for pin, wave in gate(stage, bit, changes, early, late).items():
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


def capture_text(**changes):
    """Capture table of the detector at both corners, one line changed or left out by key.

    A key "corner.name" takes the line's new text, or None to leave it out."""
    lines = []
    for corner, capture in CAPTURE.items():
        figures = {"capture_ps": capture, "shrink_ps": 201.0, "t_detect_rise_ps": 706.0, "t_detect_fall_ps": 907.0}
        lines += ["", f"[detector.{corner}]"]
        for name, value in figures.items():
            line = changes.get(f"{corner}.{name}", f"{name:16s} = {value:.2f}")
            if line is not None:
                lines.append(line)
    return "# detector_capture.toml  test table\n" + "\n".join(lines) + "\n"


def write_run(folder, waves, capture=None, corner="tt"):
    (folder / "tokens.hex").write_text("// test tokens\n" + "".join(f"{token:x}\n" for token in TOKENS))
    (folder / "fifo_env.txt").write_text(log_text().replace(" corner tt ", f" corner {corner} ", 1))
    (folder / "capture.toml").write_text(capture_text() if capture is None else capture)
    if waves is not None:
        (folder / "fifo_margins.txt").write_text(waves)


def post(tmp_path, waves, margins=True, capture=None, corner="tt"):
    write_run(tmp_path, waves, capture, corner)
    options = ["--margins", "--capture", tmp_path / "capture.toml"] if margins else []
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
    (lambda text: field_dropped(text, 5),                       "fifo_margins.txt:6: 241 fields, the names line"),
    (lambda text: column_dropped(text, "evalb_6_2"),            "no vector evalb_6_2"),
    (lambda text: column_dropped(text, "z1_9_3"),               "no vector z1_9_3"),
    (lambda text: text.replace(" x1_3_3 ", " x1_3_2 ", 1),      "vector x1_3_2 named twice"),
    (lambda text: text.replace(" pc_7_1 ", " pc_11_1 ", 1),     "no vector pc_7_1"),
    (lambda text: text.split("\n", 1)[1],                       "first name '0.00000000e+00' is not time"),
    (lambda text: text[:-1],                                    "last line is truncated"),
    (lambda text: field_replaced(text, 4, 0, "1e-15"),          "fifo_margins.txt:5: time goes back"),
    (lambda text: field_replaced(text, 3, 1, "0"),              "supply 0 V is not positive"),
    (lambda text: "".join(text.splitlines(True)[:2]),           "fewer than two"),
], ids=["empty", "not_a_number", "nan", "short_row", "missing_name", "missing_rail", "repeated_name", "renamed",
        "no_names", "truncated", "time_back", "supply", "one_row"])
def test_garbled_waveform_fails(tmp_path, garble, reason):
    fails(post(tmp_path, garble(wave_text())), reason)


def test_unknown_vector_fails(tmp_path):
    rows = wave_text().splitlines()
    extra = [rows[0] + " pc_11_0"] + [row + " 0.0" for row in rows[1:]]
    fails(post(tmp_path, "\n".join(extra) + "\n"), "unknown vector pc_11_0")


def test_missing_waveform_fails(tmp_path):
    fails(post(tmp_path, None), "fifo_margins.txt is missing")


# ------------------------------------------------------------------------------
# Spacer capture
# ------------------------------------------------------------------------------

def spacer(result):
    """(ratio, stage, token, spacer) of the least spacer."""
    found = margins(result)
    return (found["spacer_capture_ratio"], found["spacer_capture_stage"], found["spacer_capture_token"],
            found["spacer_ps"])


# Spacer k made shorter by delaying the fall of bit 3, the last rail of word k
def shorten_spacer(by):
    return {"rail_fall": RAIL_FALLS[3] + by}


# Every stage and token alike, 1340 ps over 1000 ps
def test_spacer_alike_everywhere(tmp_path):
    assert spacer(post(tmp_path, wave_text())) == (pytest.approx(1.34), 1, 0, pytest.approx(SPACER))


# Stage 6, words 1 (5) and 2 (a). Bit 1's false rail, the last of word 1,
# falls at 3000 + 2000 + 900 = 5900 ps, and bit 3's true rail, the first of
# word 2, rises at 3000 + 4000 - 450 = 6550 ps, a spacer of 650 ps and a
# ratio of 0.65 at tt. The other rails keep their times.
def test_spacer_hand_calculation(tmp_path):
    changes = {(6, 1, 1): {"rail_fall": 900}, (6, 3, 2): {"rail_rise": -450}}
    result = post(tmp_path, wave_text(changes))
    assert spacer(result) == (pytest.approx(0.65, abs=1e-7), 6, 1, pytest.approx(650, abs=0.001))
    assert "spacer_capture_ratio = 0.6500000\n" in result.stdout
    assert "spacer_ps = 650.0\n" in result.stdout


# The capture time of the log's corner, 1340 ps at ss
def test_spacer_over_the_capture_of_the_corner(tmp_path):
    result = post(tmp_path, wave_text(), corner="ss")
    assert spacer(result)[:3] == (pytest.approx(1.0), 1, 0)


# Stage 1 token 1 and stage 10 token 0 shortened by unequal amounts, in both orders
@pytest.mark.parametrize("first_by, last_by, stage, token", [(50, 30, 1, 1), (30, 50, 10, 0)],
                         ids=["first_stage", "last_stage"])
def test_least_spacer_over_stages_and_tokens(tmp_path, first_by, last_by, stage, token):
    changes = {(1, 3, 1): shorten_spacer(first_by), (10, 3, 0): shorten_spacer(last_by)}
    ratio, *where, length = spacer(post(tmp_path, wave_text(changes)))
    assert (ratio, length) == (pytest.approx((SPACER - 50) / 1000), pytest.approx(SPACER - 50, abs=0.001))
    assert where == [stage, token]


# The last rail of a word, and the first of the next, chosen among the bits
@pytest.mark.parametrize("changes, length", [
    ({(4, 0, 1): {"rail_fall": 250}},               SPACER),
    ({(4, 1, 1): {"rail_fall": 310}},               SPACER - 50),
    ({(4, 2, 2): {"rail_rise": -395}},              SPACER),
    ({(4, 3, 2): {"rail_rise": -420}},              SPACER - 20),
], ids=["earlier_fall", "later_fall", "later_rise", "earlier_rise"])
def test_last_fall_and_first_rise(tmp_path, changes, length):
    expected = (4, 1) if length < SPACER else (1, 0)
    ratio, *where, found = spacer(post(tmp_path, wave_text(changes)))
    assert (found, tuple(where)) == (pytest.approx(length, abs=0.001), expected)


# Rails overlapping by 10 ps, the next word complete once bit 2's rail has fallen
def test_overlap_is_a_negative_spacer(tmp_path):
    changes = {(7, 2, 1): {"rail_fall": CYCLE - 390}, (7, 3, 2): {"rail_rise": -385}}
    assert spacer(post(tmp_path, wave_text(changes))) == (pytest.approx(-0.01), 7, 1, pytest.approx(-10, abs=0.001))


# Bit 2's rail of word 1 falling at 6630 ps, as bit 3's rail completes word
# 2, counts as fallen: a spacer of 6600 - 6630 ps
def test_fall_as_the_next_word_completes(tmp_path):
    changes = {(2, 2, 1): {"rail_fall": CYCLE + RAIL_RISES[3]}}
    assert spacer(post(tmp_path, wave_text(changes))) == (pytest.approx(-0.03), 2, 1, pytest.approx(-30, abs=0.001))


# Three equal least spacers, stage order before token order
def test_spacer_tie_goes_to_the_first_stage_then_token(tmp_path):
    changes = {key: shorten_spacer(40) for key in [(8, 3, 1), (5, 3, 1), (5, 3, 0)]}
    assert spacer(post(tmp_path, wave_text(changes)))[1:3] == (5, 0)


# Spacers compared to 1 fs, 0.4 fs apart tying and 2 fs apart not
@pytest.mark.parametrize("apart, stage", [(0.0004, 3), (0.002, 6)], ids=["tie", "apart"])
def test_spacer_tie_resolution(tmp_path, apart, stage):
    changes = {(3, 3, 1): shorten_spacer(40), (6, 3, 0): shorten_spacer(40 + apart)}
    assert spacer(post(tmp_path, wave_text(changes)))[1:3] == (stage, 1 if stage == 3 else 0)


# 1 fs either side of 1.2 and on it, the print keeping them apart
@pytest.mark.parametrize("length, printed", [(1199.999, "1.1999990"), (1200.0, "1.2000000"),
                                             (1200.001, "1.2000010")], ids=["below", "on", "above"])
def test_ratio_near_the_limit(tmp_path, length, printed):
    result = post(tmp_path, wave_text({(3, 3, 1): shorten_spacer(SPACER - length)}))
    assert spacer(result)[:3] == (pytest.approx(length / 1000, abs=1e-9), 3, 1)
    assert f"spacer_capture_ratio = {printed}\n" in result.stdout
    assert (float(printed) < 1.2) == (length < 1200)


# ------------------------------------------------------------------------------
# Spacer at the run's end
# ------------------------------------------------------------------------------

# The last word ending late, or held to the end, leaves no spacer
@pytest.mark.parametrize("change", [{"rail_fall": 900}, {"rail_fall": None}], ids=["late_fall", "held"])
def test_last_word_leaves_no_spacer(tmp_path, change):
    changes = {(9, 3, 2): change, (9, 3, 1): shorten_spacer(100)}
    assert spacer(post(tmp_path, wave_text(changes)))[1:] == (9, 1, pytest.approx(SPACER - 100, abs=0.001))


# A word begun after the last one counts its spacer, complete or not:
# 8000 - (7000 + 260) = 740 ps
def test_word_begun_at_the_end_counts(tmp_path):
    result = post(tmp_path, wave_text(late={(8, 1): 8000}))
    assert spacer(result) == (pytest.approx(0.74), 8, 2, pytest.approx(740, abs=0.001))


def test_word_begun_over_a_held_rail_fails(tmp_path):
    result = post(tmp_path, wave_text({(8, 0, 2): {"rail_fall": None}}, late={(8, 1): 8000}))
    fails(result, "stage 8 token 2: no fall of z0_8_0 before the end of the waveform, the next word began "
                  "at 8000.0 ps")


# ------------------------------------------------------------------------------
# Missing rail edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, reason", [
    ({(5, 0, 1): {"rail_fall": None}},                "stage 5 token 1: no fall of z1_5_0 before the next word "
                                                      "is complete at 6630.0 ps"),
    ({(5, 0, 0): {"rail_fall": None}},                "stage 5 token 1: z0_5_1 falls at 5220.0 ps before its "
                                                      "word is complete"),
    ({(3, 1, 1): {"rail_rise": None}},                "stage 3 token 1: z1_3_0 falls at 5200.0 ps before its "
                                                      "word is complete"),
    ({(2, 1, 1): {"rail_fall": -300}, (2, 3, 1): {"rail_rise": 100}},
                                                      "stage 2 token 1: z0_2_1 falls at 4700.0 ps before its "
                                                      "word is complete"),
    ({(4, 2, 0): {"rail_rise": -2100}},               "stage 4: z1_4_2 is high at the release at 1000.0 ps"),
], ids=["no_fall", "no_fall_same_rail", "no_rise", "early_fall", "high_at_release"])
def test_missing_rail_edge_fails(tmp_path, changes, reason):
    fails(post(tmp_path, wave_text(changes)), reason)


def rails_low(text):
    rows = [line.split() for line in text.splitlines()]
    rails = [index for index, name in enumerate(rows[0]) if name.startswith(("z0_", "z1_"))]
    for row in rows[1:]:
        for index in rails:
            row[index] = "0.00000000e+00"
    return "".join(" ".join(row) + "\n" for row in rows)


def test_no_spacer_at_all_fails(tmp_path):
    fails(post(tmp_path, rails_low(wave_text())), "no spacer between two words at any stage")


# ------------------------------------------------------------------------------
# Capture table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("capture, reason", [
    ("",                                                     "no table detector"),
    ("[detector\n",                                          "is not TOML"),
    (capture_text().replace("detector.", "first_level."),    "no table detector"),
    (capture_text().replace("detector.tt", "detector.typ"),  "no table detector.tt"),
    (capture_text(**{"tt.shrink_ps": None}),                 "detector.tt has no shrink_ps"),
    (capture_text(**{"tt.capture_ps": None}),                "detector.tt has no capture_ps"),
    (capture_text(**{"tt.capture_ps": 'capture_ps = "650"'}),  "capture_ps = '650' is not a finite number"),
    (capture_text(**{"tt.capture_ps": "capture_ps = true"}),   "capture_ps = True is not a finite number"),
    (capture_text(**{"tt.capture_ps": "capture_ps = nan"}),    "capture_ps = nan is not a finite number"),
    (capture_text(**{"tt.t_detect_fall_ps": "t_detect_fall_ps = inf"}), "t_detect_fall_ps = inf is not a finite"),
    (capture_text(**{"tt.capture_ps": "capture_ps = 0.00"}),   "capture_ps = 0.0 is not positive"),
    (capture_text(**{"tt.t_detect_rise_ps": "t_detect_rise_ps = -706.00"}), "t_detect_rise_ps = -706.0 is not "
                                                                            "positive"),
    (capture_text(**{"tt.shrink_ps": "shrink_ps = 201.00\nspacer_ps = 1.00"}), "unknown key spacer_ps"),
    (capture_text(**{"tt.shrink_ps": "shrink_ps = 201.00\nshrink_ps = 1.00"}), "is not TOML"),
], ids=["empty", "garbled", "other_table", "no_corner", "no_shrink", "no_capture", "string", "bool", "nan",
        "infinite", "zero_capture", "negative_detect", "unknown_key", "repeated_key"])
def test_garbled_capture_table_fails(tmp_path, capture, reason):
    fails(post(tmp_path, wave_text(), capture=capture), reason)


# A negative shrink and whole numbers pass
def test_capture_table_with_negative_shrink_and_integers(tmp_path):
    capture = capture_text(**{"tt.shrink_ps": "shrink_ps = -87.00", "tt.capture_ps": "capture_ps = 1000"})
    assert spacer(post(tmp_path, wave_text(), capture=capture))[0] == pytest.approx(1.34)


# The ss table missing does not matter to a run at tt, and does at ss
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_capture_of_the_other_corner_is_not_read(tmp_path, corner):
    capture = capture_text().split("\n[detector.ss]")[0] + "\n"
    result = post(tmp_path, wave_text(), capture=capture, corner=corner)
    if corner == "tt":
        assert spacer(result)[0] == pytest.approx(1.34)
    else:
        fails(result, "no table detector.ss")


def test_missing_capture_table_fails(tmp_path):
    write_run(tmp_path, wave_text())
    run = subprocess.run([sys.executable, POST, tmp_path / "tokens.hex", "--log", tmp_path / "fifo_env.txt",
                          "--margins", "--capture", tmp_path / "none.toml"], cwd=ROOT, capture_output=True, text=True)
    fails(run, "none.toml is missing")


def test_style_without_a_detector_table_fails(tmp_path):
    write_run(tmp_path, wave_text())
    log = tmp_path / "fifo_env.txt"
    log.write_text(log.read_text().replace("style lp31 ", "style lp21 ", 1))
    run = subprocess.run([sys.executable, POST, tmp_path / "tokens.hex", "--log", log, "--margins", "--capture",
                          tmp_path / "capture.toml"], cwd=ROOT, capture_output=True, text=True)
    fails(run, "no detector for style lp21")


# ------------------------------------------------------------------------------
# Folders and the option
# ------------------------------------------------------------------------------

def test_waveform_from_signoff_dir(tmp_path):
    write_run(tmp_path, wave_text())
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, POST, tmp_path / "tokens.hex", "--margins", "--capture",
                          tmp_path / "capture.toml"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert margins(run)["takeover_margin_ps"] == pytest.approx(TAKEOVER, abs=0.5)


def test_without_the_option_the_waveform_is_not_read(tmp_path):
    assert figures(post(tmp_path, "garbled\n", margins=False)) == TOKEN_FIGURES
