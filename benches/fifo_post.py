# ------------------------------------------------------------------------------
# fifo_post.py  Token figures of a FIFO bench's environment log
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import sys

ROOT         = pathlib.Path(__file__).resolve().parents[1]
LOG_NAME     = "fifo_env.txt"
WAVE_NAME    = "fifo_margins.txt"
CAPTURE_FILE = ROOT / "benches" / "detector_capture.toml"
STYLES       = ("ps0", "lp31", "lp22", "lp21")
CORNERS      = ("tt", "ss")
FIELDS       = {"release": 2, "drive": 4, "word": 4}
DIGIT        = re.compile(r"[0-9a-f]")
INTEGER      = re.compile(r"[0-9]+")
COUNT        = re.compile(r"[1-9][0-9]*")
RAILS        = 0xf   # one rail of each of the four bits


class LogError(ValueError):
    """An input that gives no trustworthy figure."""


# Input text
def read_text(path, what):
    try:
        return pathlib.Path(path).read_bytes().decode("ascii")
    except FileNotFoundError:
        raise LogError(f"{what} {path} is missing") from None
    except OSError as error:
        raise LogError(f"{what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LogError(f"{what} {path} is not ASCII text") from None


# ------------------------------------------------------------------------------
# Token file
# ------------------------------------------------------------------------------

def read_tokens(path):
    """Token values of a $readmemh file of one hex digit per line."""
    values = []
    for number, line in enumerate(read_text(path, "token file").splitlines(), 1):
        if line.startswith("//"):
            continue
        if not DIGIT.fullmatch(line):
            raise LogError(f"{path}:{number}: {line!r} is not one hex digit")
        values.append(int(line, 16))
    if not values:
        raise LogError(f"token file {path} holds no token")
    return values


# ------------------------------------------------------------------------------
# Log records
# ------------------------------------------------------------------------------

def header(line, where):
    fields = line.split(" ")
    if len(fields) != 6 or fields[0::2] != ["style", "corner", "tokens"]:
        raise LogError(f"{where}: no header line, found {line!r}")
    style, corner, count = fields[1::2]
    if style not in STYLES:
        raise LogError(f"{where}: unknown style {style!r}")
    if corner not in CORNERS:
        raise LogError(f"{where}: unknown corner {corner!r}")
    if not COUNT.fullmatch(count):
        raise LogError(f"{where}: token count {count!r} is not a positive integer")
    return style, corner, int(count)


def digit(text, where):
    if not DIGIT.fullmatch(text):
        raise LogError(f"{where}: {text!r} is not one hex digit")
    return int(text, 16)


def record(line, where):
    """(kind, values, time) of one release, drive or word line."""
    fields = line.split(" ")
    kind = fields[0]
    if kind not in FIELDS:
        raise LogError(f"{where}: unknown record {line!r}")
    if len(fields) != FIELDS[kind]:
        raise LogError(f"{where}: {kind} takes {FIELDS[kind] - 1} fields, found {line!r}")
    if not INTEGER.fullmatch(fields[-1]):
        raise LogError(f"{where}: time {fields[-1]!r} is not an integer")
    time = int(fields[-1])

    # Drive index and value
    if kind == "drive":
        if not INTEGER.fullmatch(fields[1]):
            raise LogError(f"{where}: drive index {fields[1]!r} is not an integer")
        return kind, (int(fields[1]), digit(fields[2], where)), time

    # True and false rails
    if kind == "word":
        return kind, (digit(fields[1], where), digit(fields[2], where)), time
    return kind, (), time


# One rail high in every bit, which also keeps both rails of a bit from being high
def legal(true, false):
    return true ^ false == RAILS


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(path, tokens):
    """{name: value} of one environment log against the token file's values."""
    text = read_text(path, "log")
    if not text:
        raise LogError(f"log {path} is empty")

    # Take a last line without its newline as truncated. A cut can fall inside
    # a time and leave a line that still parses.
    if not text.endswith("\n"):
        last = text.rsplit("\n", 1)[-1]
        raise LogError(f"{path}: last line {last!r} is truncated")
    lines = text[:-1].split("\n")

    # Header
    _, _, count = header(lines[0], f"{path}:1")
    if count != len(tokens):
        raise LogError(f"{path}:1: header gives {count} tokens, the token file {len(tokens)}")

    # Records in time order
    released = False
    drives   = []
    words    = []
    latest   = 0
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        kind, values, time = record(line, where)
        if time < latest:
            raise LogError(f"{where}: time {time} goes back from {latest}")
        latest = time
        if kind == "release":
            if released:
                raise LogError(f"{where}: second release line")
            released = True
        elif kind == "drive":
            index, value = values
            if not released:
                raise LogError(f"{where}: drive before the release")
            if index != len(drives):
                raise LogError(f"{where}: drive {index} out of sequence, expected {len(drives)}")
            if index >= count:
                raise LogError(f"{where}: drive {index} past the header's {count} tokens")

            # Refuse a drive that the token file does not hold. Positions would
            # be compared with tokens that the environment never drove.
            if value != tokens[index]:
                raise LogError(f"{where}: drive {index} of {value:x}, the token file holds {tokens[index]:x}")
            drives.append(time)
        else:
            words.append((time,) + values)
    if not drives and not words:
        raise LogError(f"{path}: no token lines at all")
    if not released:
        raise LogError(f"{path}: no release line")

    # Phantom and delivered words
    first     = drives[0] if drives else None
    phantom   = [word for word in words if first is None or word[0] < first]
    delivered = [(time, true) for time, true, false in words
                 if first is not None and time >= first and legal(true, false)]
    illegal   = [word for word in words if not legal(*word[1:])]

    # token_errors, the sum of four counts
    #   wrong    delivered words, up to the header's count, unequal to their token
    #   missing  count - delivered, when positive
    #   extra    delivered - count, when positive
    #   illegal  words that are not one rail high in every bit, at any time
    in_order = sum(true == token for (time, true), token in zip(delivered, tokens))
    wrong    = min(len(delivered), count) - in_order
    missing  = max(count - len(delivered), 0)
    extra    = max(len(delivered) - count, 0)
    found = {
        "tokens_delivered": len(delivered),
        "tokens_in_order":  in_order,
        "token_errors":     wrong + missing + extra + len(illegal),
        "phantom_tokens":   len(phantom),
    }

    # Mean cycle, from two delivered words on
    if len(delivered) >= 2:
        found["cycle_ns"] = (delivered[-1][0] - delivered[0][0]) / (len(delivered) - 1) / 1000
    return found


# Release time of a log that figures has accepted, ps
def release_time(path):
    lines = read_text(path, "log").splitlines()
    return next(record(line, path)[2] for line in lines[1:] if line.startswith("release "))


# Style and corner of a log that figures has accepted
def style_and_corner(path):
    style, corner, _ = header(read_text(path, "log").split("\n", 1)[0], path)
    return style, corner


# Print a ratio to seven decimals. Its spacer is in whole fs and capture
# times come in hundredths of a ps, so a ratio other than 1.2 lies at least
# 1 fs over the capture time from it, 1e-7 up to a 10 ns capture, and the
# print never rounds it onto 1.2.
def printed(name, value):
    if name.endswith("_ps"):
        return f"{name} = {value:.1f}"
    if name.endswith("_ratio"):
        return f"{name} = {value:.7f}"
    return f"{name} = {value}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the token figures of a FIFO bench's environment log.")
    parser.add_argument("tokens", type=pathlib.Path, help="token file of the bench")
    parser.add_argument("--log", type=pathlib.Path, help=f"log to read in place of $SIGNOFF_DIR/{LOG_NAME}")
    parser.add_argument("--margins", action="store_true",
                        help=f"print the lookahead twins' margins from {WAVE_NAME} beside the log too")
    parser.add_argument("--capture", type=pathlib.Path, default=CAPTURE_FILE,
                        help="capture table of the detectors, benches/detector_capture.toml if not given")
    options = parser.parse_args(argv)

    # Log path
    log = options.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise SystemExit("fifo_post: SIGNOFF_DIR is not set and no --log is given")
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / LOG_NAME

    # Compute every figure before printing any
    try:
        tokens = read_tokens(options.tokens)
        found  = figures(log, tokens)
    except LogError as error:
        raise SystemExit(f"fifo_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name == "cycle_ns" else f"{name} = {value}")

    # Margins, after the token figures, which stand when the margins fail.
    # Import numpy with the option alone, so that the PS0 bench runs as before.
    if options.margins:
        import fifo_margins
        style, corner = style_and_corner(log)
        try:
            capture = fifo_margins.capture_time(options.capture, style, corner)
            margins = fifo_margins.margins(log.parent / WAVE_NAME, release_time(log), len(tokens), capture)
        except fifo_margins.MarginError as error:
            raise SystemExit(f"fifo_post: {error}")
        for name, value in margins.items():
            print(printed(name, value))


if __name__ == "__main__":
    sys.exit(main())
