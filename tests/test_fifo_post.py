# ------------------------------------------------------------------------------
# test_fifo_post.py  FIFO token file and environment log figures
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from conftest import printed_figures as figures

ROOT       = pathlib.Path(__file__).resolve().parents[1]
POST       = ROOT / "benches" / "fifo_post.py"
GENERATOR  = ROOT / "benches" / "fifo_tokens.py"
TOKEN_FILE = ROOT / "tests" / "cases" / "fifo_tokens.hex"
TOKENS     = [int(line, 16) for line in TOKEN_FILE.read_text().splitlines()[1:]]
HEADER     = "style ps0 corner tt tokens 64"

# Hand-made timing, ps
RELEASE    = 31250
FIRST      = 33000   # first drive
LATENCY    = 20000   # drive to word, through ten stages
SPACING    = 2000
MIDDLE     = FIRST + LATENCY   # first word

STALLED    = {"tokens_delivered": 0, "tokens_in_order": 0, "token_errors": 64, "phantom_tokens": 0}


def word(true, time, false=None):
    return f"word {true:x} {true ^ 0xf if false is None else false:x} {time}"


def records(values=TOKENS, times=None, drives=len(TOKENS)):
    """Release, drives and words of a log, in time order."""
    if times is None:
        times = [FIRST + LATENCY + SPACING * index for index in range(len(values))]
    timed = [(FIRST + SPACING * index, f"drive {index} {TOKENS[index]:x} {FIRST + SPACING * index}")
             for index in range(drives)]
    timed += [(time, word(value, time)) for value, time in zip(values, times)]
    return [f"release {RELEASE}"] + [line for time, line in sorted(timed, key=lambda pair: pair[0])]


def text(lines, header=HEADER):
    return "\n".join([header] + lines) + "\n"


def post(tmp_path, log_text, token_file=TOKEN_FILE):
    log = tmp_path / "fifo_env.txt"
    log.write_text(log_text)
    return subprocess.run([sys.executable, POST, token_file, "--log", log], cwd=ROOT,
                          capture_output=True, text=True)


def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr


# ------------------------------------------------------------------------------
# Token file and its generator
# ------------------------------------------------------------------------------

def test_committed_tokens_equal_the_seed():
    run = subprocess.run([sys.executable, GENERATOR, "--check"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_check_fails_on_an_edited_copy(tmp_path):
    lines = TOKEN_FILE.read_text().splitlines()
    lines[5] = f"{(int(lines[5], 16) + 1) % 16:x}"
    copy = tmp_path / "fifo_tokens.hex"
    copy.write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, GENERATOR, "--check", "--file", copy], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "differs from seed" in run.stderr


def test_check_fails_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, GENERATOR, "--check", "--file", tmp_path / "none.hex"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_tokens_hold_equal_neighbours_but_differ():
    first = TOKEN_FILE.read_text().splitlines()[0]
    assert first.startswith("// ") and "benches/fifo_tokens.py" in first
    assert len(TOKENS) == 64
    assert len(set(TOKENS)) > 1
    assert any(left == right for left, right in zip(TOKENS, TOKENS[1:]))


# ------------------------------------------------------------------------------
# Figures of complete and short runs
# ------------------------------------------------------------------------------

def test_clean_run(tmp_path):
    assert figures(post(tmp_path, text(records()))) == {
        "tokens_delivered": 64, "tokens_in_order": 64, "token_errors": 0, "phantom_tokens": 0, "cycle_ns": 2.0}


def test_log_from_signoff_dir(tmp_path):
    (tmp_path / "fifo_env.txt").write_text(text(records()))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    run = subprocess.run([sys.executable, POST, TOKEN_FILE], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert figures(run)["tokens_in_order"] == 64


def test_63_tokens(tmp_path):
    assert figures(post(tmp_path, text(records(TOKENS[:63])))) == {
        "tokens_delivered": 63, "tokens_in_order": 63, "token_errors": 1, "phantom_tokens": 0, "cycle_ns": 2.0}


def test_two_tokens_swapped(tmp_path):
    values = list(TOKENS)
    assert values[10] != values[11]
    values[10], values[11] = values[11], values[10]
    found = figures(post(tmp_path, text(records(values))))
    assert (found["tokens_delivered"], found["tokens_in_order"], found["token_errors"]) == (64, 62, 2)


def test_extra_token(tmp_path):
    found = figures(post(tmp_path, text(records(TOKENS + [TOKENS[0]]))))
    assert (found["tokens_delivered"], found["tokens_in_order"], found["token_errors"]) == (65, 64, 1)


def test_one_token_prints_no_cycle(tmp_path):
    assert figures(post(tmp_path, text(records(TOKENS[:1])))) == {
        "tokens_delivered": 1, "tokens_in_order": 1, "token_errors": 63, "phantom_tokens": 0}


def test_stalled_fifo_reads_as_no_tokens(tmp_path):
    assert figures(post(tmp_path, text(records([])))) == STALLED


# A mean of unequal spacings, in both orders
@pytest.mark.parametrize("spacings", [(1000, 3000), (3000, 1000)], ids=["1_then_3", "3_then_1"])
def test_cycle_is_the_mean_spacing(tmp_path, spacings):
    start = FIRST + LATENCY
    times = [start, start + spacings[0], start + spacings[0] + spacings[1]]
    found = figures(post(tmp_path, text(records(TOKENS[:3], times))))
    assert found["cycle_ns"] == pytest.approx(2.0)
    assert found["tokens_in_order"] == 3


# ------------------------------------------------------------------------------
# Phantom and illegal words
# ------------------------------------------------------------------------------

# One word either side of the first drive's time
@pytest.mark.parametrize("time, phantom, delivered", [(FIRST - 1, 1, 64), (FIRST, 0, 65)],
                         ids=["before", "at"])
def test_word_near_the_first_drive(tmp_path, time, phantom, delivered):
    lines = records()
    lines.insert(lines.index(f"drive 0 {TOKENS[0]:x} {FIRST}"), word(TOKENS[0], time))
    found = figures(post(tmp_path, text(lines)))
    assert (found["phantom_tokens"], found["tokens_delivered"]) == (phantom, delivered)


def test_words_without_drives_are_phantoms(tmp_path):
    lines = records([], drives=0) + [word(5, 40000), word(3, 42000, false=0xd)]
    assert figures(post(tmp_path, text(lines))) == dict(STALLED, phantom_tokens=2, token_errors=65)


# Bit 0 with both rails high, and bit 0 with neither
@pytest.mark.parametrize("true, false", [(0xf, 0x1), (0xa, 0x4)], ids=["both", "neither"])
def test_illegal_word_counts_as_an_error(tmp_path, true, false):
    lines = records()
    late = FIRST + LATENCY + SPACING * 5 + 1000
    lines.insert(lines.index(word(TOKENS[5], late - 1000)) + 1, word(true, late, false))
    assert figures(post(tmp_path, text(lines))) == {
        "tokens_delivered": 64, "tokens_in_order": 64, "token_errors": 1, "phantom_tokens": 0, "cycle_ns": 2.0}


def test_illegal_phantom_is_both(tmp_path):
    lines = records()
    lines.insert(1, word(0xf, RELEASE + 100, false=0xf))
    found = figures(post(tmp_path, text(lines)))
    assert (found["phantom_tokens"], found["token_errors"], found["tokens_delivered"]) == (1, 1, 64)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_empty_log_fails(tmp_path):
    fails(post(tmp_path, ""), "is empty")


def test_header_only_fails(tmp_path):
    fails(post(tmp_path, text([])), "no token lines at all")


def test_release_only_fails(tmp_path):
    fails(post(tmp_path, text([f"release {RELEASE}"])), "no token lines at all")


def test_log_without_header_fails(tmp_path):
    fails(post(tmp_path, "\n".join(records()) + "\n"), "no header line")


def test_missing_log_fails(tmp_path):
    run = subprocess.run([sys.executable, POST, TOKEN_FILE, "--log", tmp_path / "fifo_env.txt"], cwd=ROOT,
                         capture_output=True, text=True)
    fails(run, "is missing")


def test_unset_signoff_dir_fails():
    run = subprocess.run([sys.executable, POST, TOKEN_FILE], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    fails(run, "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("last", ["word a", "drive 3", "word a 5"])
def test_truncated_last_line_fails(tmp_path, last):
    fails(post(tmp_path, text(records() + [last])), "fields")


def test_last_line_without_newline_fails(tmp_path):
    fails(post(tmp_path, text(records())[:-1]), "truncated")


# Each placed before the first word, at its time
@pytest.mark.parametrize("line, reason", [
    (f"stall 5 {MIDDLE}",         "unknown record"),
    (f"word a 5 {MIDDLE} 1",      "fields"),
    (f"word a  5 {MIDDLE}",       "fields"),
    (f"word a 5 {MIDDLE}.5",      "not an integer"),
    (f"word a 5 -{MIDDLE}",       "not an integer"),
    (f"word g 5 {MIDDLE}",        "not one hex digit"),
    (f"word A 5 {MIDDLE}",        "not one hex digit"),
    (f"word a x {MIDDLE}",        "not one hex digit"),
    (f"drive x a {MIDDLE}",       "not an integer"),
    ("",                          "unknown record"),
    (f"word a 5 {MIDDLE}\r",      "not an integer"),
    (f"release {MIDDLE}",         "second release"),
], ids=["record", "count", "double_space", "fraction", "negative", "digit", "upper", "rail", "index", "blank",
        "carriage_return", "second_release"])
def test_garbled_line_fails(tmp_path, line, reason):
    lines = records(TOKENS[:1])
    lines.insert(lines.index(word(TOKENS[0], MIDDLE)), line)
    fails(post(tmp_path, text(lines)), reason)


@pytest.mark.parametrize("header, reason", [
    ("style ps1 corner tt tokens 64",  "unknown style"),
    ("style ps0 corner nokit tokens 64", "unknown corner"),
    ("style ps0 corner tt tokens 6x4", "not a positive integer"),
    ("style ps0 corner tt tokens 63",  "header gives 63 tokens"),
    ("style ps0 corner tt",            "no header line"),
], ids=["style", "corner", "count", "other_count", "short"])
def test_bad_header_fails(tmp_path, header, reason):
    fails(post(tmp_path, text(records(), header)), reason)


def test_drive_out_of_sequence_fails(tmp_path):
    lines = [line for line in records() if not line.startswith("drive 7 ")]
    fails(post(tmp_path, text(lines)), "drive 8 out of sequence")


def test_drive_past_the_count_fails(tmp_path):
    lines = records() + [f"drive 64 0 {FIRST + LATENCY + SPACING * 64}"]
    fails(post(tmp_path, text(lines)), "past the header's 64 tokens")


def test_drive_of_another_token_fails(tmp_path):
    lines = records()
    index = lines.index(f"drive 3 {TOKENS[3]:x} {FIRST + SPACING * 3}")
    lines[index] = f"drive 3 {(TOKENS[3] + 1) % 16:x} {FIRST + SPACING * 3}"
    fails(post(tmp_path, text(lines)), "the token file holds")


def test_drive_before_release_fails(tmp_path):
    lines = records()
    lines.insert(2, lines.pop(0).replace(str(RELEASE), str(FIRST)))
    fails(post(tmp_path, text(lines)), "drive before the release")


@pytest.mark.parametrize("drives, reason", [(64, "drive before the release"), (0, "no release line")],
                         ids=["drives", "words_only"])
def test_missing_release_fails(tmp_path, drives, reason):
    fails(post(tmp_path, text(records(drives=drives)[1:])), reason)


# Equal times pass, one picosecond back fails
@pytest.mark.parametrize("offset", [0, -1], ids=["equal", "back"])
def test_times_going_backwards(tmp_path, offset):
    lines = records()
    previous = int(lines[-2].split(" ")[-1])
    lines[-1] = word(TOKENS[63], previous + offset)
    result = post(tmp_path, text(lines))
    if offset:
        fails(result, f"time {previous - 1} goes back from {previous}")
    else:
        assert figures(result)["tokens_delivered"] == 64


def test_missing_token_file_fails(tmp_path):
    fails(post(tmp_path, text(records()), token_file=tmp_path / "none.hex"), "token file")


@pytest.mark.parametrize("count", [63, 65])
def test_token_file_of_another_count_fails(tmp_path, count):
    tokens = tmp_path / "tokens.hex"
    tokens.write_text("// test tokens\n" + "".join(f"{value:x}\n" for value in (TOKENS * 2)[:count]))
    fails(post(tmp_path, text(records()), token_file=tokens), f"the token file {count}")


@pytest.mark.parametrize("entry", ["g", "10", "A", ""], ids=["digit", "two_digits", "upper", "blank"])
def test_garbled_token_file_fails(tmp_path, entry):
    lines = TOKEN_FILE.read_text().splitlines()
    lines[9] = entry
    tokens = tmp_path / "tokens.hex"
    tokens.write_text("\n".join(lines) + "\n")
    fails(post(tmp_path, text(records()), token_file=tokens), "not one hex digit")


# ------------------------------------------------------------------------------
# A run's log against its waveform
# ------------------------------------------------------------------------------

# D(11) rose at 24.2079 ns for the first token and at 164.844 ns for the 64th
# in the waveform of the run that wrote tests/cases/fifo_env_ps0_tt.txt
# (signoff sim signoff/zolp.toml fifo_ps0 of 2026-12-20, corner tt)
WAVE_CYCLE_NS = (164.844 - 24.2079) / 63


def test_cycle_matches_the_waveform(tmp_path):
    log = (ROOT / "tests" / "cases" / "fifo_env_ps0_tt.txt").read_text()
    found = figures(post(tmp_path, log.split("\n", 1)[1]))
    assert found["tokens_delivered"] == 64 and found["tokens_in_order"] == 64
    assert found["cycle_ns"] == pytest.approx(WAVE_CYCLE_NS, rel=0.01)
