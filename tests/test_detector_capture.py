# ------------------------------------------------------------------------------
# test_detector_capture.py  Spacer capture bench and its committed table
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT, bench_at_tt
from zolp import fifo

DECK  = ROOT / "benches" / "detector_capture.sp"
BENCH = fifo.CAPTURE_BENCH

# Figures that the bench prints at each corner
TABLED = [prefix + key for prefix in fifo.DETECTORS.values() for key in fifo.CAPTURE_KEYS]
EVENTS = ("t_rail_rise", "t_rail_fall", "t_next_rise", "t_d_rise", "t_d_fall", "t_d_rise2", "t_first_rail_rise",
          "t_first_rail_fall", "t_first_next_rise", "t_h0_rise", "t_h1_rise", "t_h0_fall", "t_h1_fall",
          "t_h0_rise2", "t_h1_rise2", "spacer_ps", "first_spacer_ps", "root_low_ps")

# Limits of the issue
DRIFT = 0.02        # committed against a fresh tt run
HAND  = 0.20        # capture time against the root's low time plus the first level's shrink

# The bench's long spacer, 5 ns
LONG_PS = 5000.0


# ------------------------------------------------------------------------------
# Table text
# ------------------------------------------------------------------------------

FIGURES = {"capture_ps": 650.0, "shrink_ps": 201.0, "t_detect_rise_ps": 706.0, "t_detect_fall_ps": 907.0}


def table_text(changes=None, leave_out=()):
    """A capture table with every detector and corner, changes as {(detector, corner, key): text}."""
    changes = changes or {}
    lines = []
    for detector in fifo.DETECTORS:
        for corner in fifo.CAPTURE_CORNERS:
            if (detector, corner) in leave_out or detector in leave_out:
                continue
            lines.append(f"[{detector}.{corner}]")
            for key, value in FIGURES.items():
                text = changes.get((detector, corner, key), str(value))
                if text is not None:
                    lines.append(f"{key} = {text}")
            lines.append("")
    return "\n".join(lines)


def written(tmp_path, text):
    path = tmp_path / "detector_capture.toml"
    path.write_text(text)
    return path


def test_table_is_read(tmp_path):
    table = fifo.capture_times(written(tmp_path, table_text()))
    assert table["first_level"]["ss"]["t_detect_fall_ps"] == 907.0


def test_negative_shrink_is_read(tmp_path):
    text = table_text({("detector", "ss", "shrink_ps"): "-87.5"})
    assert fifo.capture_times(written(tmp_path, text))["detector"]["ss"]["shrink_ps"] == -87.5


@pytest.mark.parametrize("detector", list(fifo.DETECTORS))
@pytest.mark.parametrize("corner", fifo.CAPTURE_CORNERS)
@pytest.mark.parametrize("key", fifo.CAPTURE_KEYS)
def test_missing_key_fails(tmp_path, detector, corner, key):
    text = table_text({(detector, corner, key): None})
    with pytest.raises(fifo.FifoError, match=f"{detector}.{corner} lacks {key}"):
        fifo.capture_times(written(tmp_path, text))


@pytest.mark.parametrize("leave_out, says", [
    (("detector", "tt"),    "no table of detector.tt"),
    (("detector", "ss"),    "no table of detector.ss"),
    (("first_level", "tt"), "no table of first_level.tt"),
    (("first_level", "ss"), "no table of first_level.ss"),
    ("first_level",         "no table of first_level"),
], ids=["detector-tt", "detector-ss", "first-tt", "first-ss", "first-level"])
def test_missing_corner_or_detector_fails(tmp_path, leave_out, says):
    with pytest.raises(fifo.FifoError, match=says):
        fifo.capture_times(written(tmp_path, table_text(leave_out=[leave_out])))


@pytest.mark.parametrize("key", ["capture_ps", "t_detect_rise_ps", "t_detect_fall_ps"])
@pytest.mark.parametrize("value", ["0", "-0.01", "-650.0"])
def test_wrong_sign_fails(tmp_path, key, value):
    text = table_text({("first_level", "ss", key): value})
    with pytest.raises(fifo.FifoError, match="not positive"):
        fifo.capture_times(written(tmp_path, text))


def test_least_positive_figure_is_read(tmp_path):
    text = table_text({("detector", "tt", "capture_ps"): "0.01"})
    assert fifo.capture_times(written(tmp_path, text))["detector"]["tt"]["capture_ps"] == 0.01


@pytest.mark.parametrize("key", fifo.CAPTURE_KEYS)
@pytest.mark.parametrize("value", ['"650"', "true", "nan", "inf", "-inf", "[650.0]"])
def test_non_number_fails(tmp_path, key, value):
    text = table_text({("detector", "tt", key): value})
    with pytest.raises(fifo.FifoError, match="not a finite number"):
        fifo.capture_times(written(tmp_path, text))


@pytest.mark.parametrize("text, says", [
    ("",                                                                 "no table of detector"),
    (table_text().replace("[detector.tt]", "[detector.tt"),              "capture table"),
    (table_text().replace("capture_ps = 650.0", "capture_ps = 65x0"),    "capture table"),
    (table_text() + "[third.tt]\ncapture_ps = 1.0\n",                    "unknown detector third"),
    (table_text() + "[detector.ff]\ncapture_ps = 1.0\n",                 "unknown corner ff"),
    (table_text().replace("shrink_ps = 201.0", "shrink_ps = 201.0\nspare_ps = 1.0", 1), "unknown key spare_ps"),
    (table_text(leave_out=[("detector", "tt")]) + "[detector]\ntt = 1.0\n",   "no table of detector.tt"),
], ids=["empty", "garbled-header", "garbled-number", "extra-detector", "extra-corner", "extra-key", "corner-not-table"])
def test_garbled_table_fails(tmp_path, text, says):
    with pytest.raises(fifo.FifoError, match=says):
        fifo.capture_times(written(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(fifo.FifoError, match="capture table"):
        fifo.capture_times(tmp_path / "none.toml")


def test_committed_table_is_read():
    table = fifo.capture_times()
    assert set(table) == set(fifo.DETECTORS)


# ------------------------------------------------------------------------------
# Table writer
# ------------------------------------------------------------------------------

def summary(corner, **changes):
    """A summary line of the bench as signoff sim prints it."""
    values = {"capture_ps": 705.57, "shrink_ps": 196.12, "t_detect_rise_ps": 676.57, "t_detect_fall_ps": 875.55,
              "first_capture_ps": 242.31, "first_shrink_ps": 79.266, "first_t_detect_rise_ps": 288.02,
              "first_t_detect_fall_ps": 370.29, "root_low_ps": 611.57}
    if corner == "ss":
        values = {name: 1.5 * value for name, value in values.items()}
    values.update(changes)
    items = ", ".join(f"{name}={value}" for name, value in values.items() if value is not None)
    return f"{BENCH} {corner}: {items}"


def test_writer_round_trip():
    text = fifo.capture_table(summary("tt") + "\n" + summary("ss", first_shrink_ps=-12.345))
    assert text.splitlines()[0] == "# detector_capture.toml  generated by python3 -m zolp.fifo --capture, do not edit"
    table = fifo.checked_capture(tomllib.loads(text), "written")
    assert table["detector"]["tt"]["capture_ps"] == 705.57
    assert table["first_level"]["tt"]["shrink_ps"] == 79.27
    assert table["first_level"]["ss"]["shrink_ps"] == -12.35
    assert table["detector"]["ss"]["t_detect_fall_ps"] == pytest.approx(1.5 * 875.55, abs=0.005)


@pytest.mark.parametrize("text, says", [
    (summary("tt"),                                         "0 summary lines of detector_capture at ss"),
    (summary("ss"),                                         "0 summary lines of detector_capture at tt"),
    (summary("tt") + "\n" + summary("tt") + "\n" + summary("ss"), "2 summary lines"),
    (summary("tt", capture_ps="none") + "\n" + summary("ss"),       "not a figure"),
    (summary("tt") + "\n" + summary("ss", first_capture_ps="none"), "not a figure"),
    (summary("tt", first_shrink_ps=None) + "\n" + summary("ss"),    "no first_shrink_ps"),
    (summary("tt") + "\n" + summary("ss", t_detect_rise_ps=None),   "no t_detect_rise_ps"),
], ids=["no-ss", "no-tt", "twice", "failed-capture-tt", "failed-first-capture-ss", "missing-tt", "missing-ss"])
def test_writer_refuses_bad_summary(text, says):
    with pytest.raises(fifo.FifoError, match=says):
        fifo.capture_table(text)


# A measured zero capture time is a broken search, never a figure
def test_writer_output_is_checked():
    text = fifo.capture_table(summary("tt", capture_ps=0.0) + "\n" + summary("ss"))
    with pytest.raises(fifo.FifoError, match="not positive"):
        fifo.checked_capture(tomllib.loads(text), "written")


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def within(name, figure, reference, limit):
    """Fail when a figure lies further than limit, a fraction, from its reference."""
    if not abs(figure - reference) <= limit * abs(reference):
        raise AssertionError(f"{name}: {figure:.2f} ps against {reference:.2f} ps, apart by more than "
                             f"{100 * limit:g} %")


@pytest.mark.parametrize("figure", [98.0, 102.0])
def test_drift_holds_at_the_limit(figure):
    within("capture_ps", figure, 100.0, DRIFT)


@pytest.mark.parametrize("figure", [97.99, 102.01, math.nan])
def test_drift_fails_just_past_the_limit(figure):
    with pytest.raises(AssertionError, match="apart by more than 2 %"):
        within("capture_ps", figure, 100.0, DRIFT)


@pytest.mark.parametrize("figure", [-102.0, -98.0])
def test_drift_of_a_negative_shrink_holds_at_the_limit(figure):
    within("shrink_ps", figure, -100.0, DRIFT)


@pytest.mark.parametrize("figure", [-102.01, -97.99, 100.0])
def test_drift_of_a_negative_shrink_fails_past_the_limit(figure):
    with pytest.raises(AssertionError, match="apart by more than 2 %"):
        within("shrink_ps", figure, -100.0, DRIFT)


@pytest.mark.parametrize("hand", [560.0, 840.0])
def test_hand_check_holds_at_the_limit(hand):
    within("capture_ps", hand, 700.0, HAND)


@pytest.mark.parametrize("hand", [559.9, 840.1])
def test_hand_check_fails_just_past_the_limit(hand):
    with pytest.raises(AssertionError, match="apart by more than 20 %"):
        within("capture_ps", hand, 700.0, HAND)


# ------------------------------------------------------------------------------
# Deck against its sources
# ------------------------------------------------------------------------------

def deck_parameter(name):
    """(tt, ss) of a corner parameter of the deck, in ps."""
    found = re.search(rf"^\.param {name}\s*=\s*\{{vdd == 3\.3 \? ([\d.]+)p : ([\d.]+)p\}}", DECK.read_text(), re.M)
    assert found, f"no corner parameter {name} in {DECK.name}"
    return float(found[1]), float(found[2])


@pytest.mark.parametrize("name, key", [("rise_ramp", "z_rise_ps"), ("fall_ramp", "z_fall_ps")])
def test_ramps_follow_the_end_delays(name, key):
    delays = fifo.end_delays()
    for corner, value in zip(("tt", "ss"), deck_parameter(name)):
        assert value == pytest.approx(fifo.ramp_ps(delays[corner][key]), abs=0.01), corner


WIRES = {"wire_any": ("lp31", "any"), "wire_half": ("lp31", "half"), "wire_done": ("lp31", "d"),
         "wire_any21": ("lp21", "any"), "wire_half21": ("lp21", "half")}


def greatest_wire(nets, style, kind):
    """(net, fF) of the greatest total capacitance over the FIFO's nets of one kind."""
    if kind == "d":
        names = [f"{style}_d{stage}" for stage in range(1, fifo.STAGES + 1)]
    else:
        count = fifo.BITS if kind == "any" else fifo.BITS // 2
        names = [f"{style}_{kind}{stage}_{index}" for stage in range(1, fifo.STAGES + 1) for index in range(count)]
    missing = [name for name in names if name not in nets]
    assert not missing, f"the block's SPEF lacks {', '.join(missing)}"
    name = max(names, key=lambda name: nets[name].total)
    return name, nets[name].total * 1e15


@pytest.fixture(scope="module")
def parasitics():
    return fifo.block_parasitics()


@pytest.mark.parametrize("parameter", sorted(WIRES))
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_wires_follow_the_block(parasitics, parameter, corner):
    found = re.search(rf"^\.param {parameter}\s*=\s*([\d.]+)f\s*\$ (\w+)$", DECK.read_text(), re.M)
    assert found, f"no wire {parameter} in {DECK.name}"
    net, farads = greatest_wire(parasitics[corner], *WIRES[parameter])
    assert float(found[1]) == pytest.approx(farads, abs=0.005)
    assert found[2] == net


# ------------------------------------------------------------------------------
# The bench at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    return fifo.bench_figures(bench_at_tt(BENCH), BENCH, "tt", TABLED + list(EVENTS))


def test_committed_figures_have_not_drifted(bench):
    committed = fifo.capture_times()
    for detector, prefix in fifo.DETECTORS.items():
        for key in fifo.CAPTURE_KEYS:
            within(f"{detector}.tt.{key}", committed[detector]["tt"][key], bench[prefix + key], DRIFT)


# The root alone and the first level are circuits of their own in the same
# deck, each with its own sources and search
def test_capture_time_matches_the_hand_check(bench):
    within("capture_ps", bench["root_low_ps"] + bench["first_shrink_ps"], bench["capture_ps"], HAND)


# signoff prints five digits, which at 10 ns is 1 ps
def test_figures_run_between_their_events(bench):
    ps = lambda *names: [bench[name] * 1e12 for name in names]
    rail_rise, rail_fall, next_rise, d_rise, d_fall, d_rise2 = ps("t_rail_rise", "t_rail_fall", "t_next_rise",
                                                                   "t_d_rise", "t_d_fall", "t_d_rise2")
    assert bench["spacer_ps"] == pytest.approx(next_rise - rail_fall, abs=2.0)
    assert bench["t_detect_rise_ps"] == pytest.approx(d_rise - rail_rise, abs=2.0)
    assert bench["t_detect_fall_ps"] == pytest.approx(d_fall - rail_fall, abs=2.0)
    assert bench["shrink_ps"] == pytest.approx(bench["spacer_ps"] - (d_rise2 - d_fall), abs=2.0)


def test_spacers_are_the_long_one(bench):
    assert bench["spacer_ps"] == pytest.approx(LONG_PS, abs=1.0)
    assert bench["first_spacer_ps"] == pytest.approx(LONG_PS, abs=1.0)
    assert bench["capture_ps"] < LONG_PS / 2


# ------------------------------------------------------------------------------
# Variants of the deck in a scratch configuration
# ------------------------------------------------------------------------------

def variant(tmp_path, replacements, passes=True):
    """What signoff sim prints at tt for a copy of the deck with each text replaced once."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    text = DECK.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"{old!r} is not once in {DECK.name}"
        text = text.replace(old, new)
    deck = tmp_path / "capture_variant.sp"
    deck.write_text(text)
    config = tmp_path / "variant.toml"
    config.write_text(f'include = "signoff/zolp.toml"\n\n[[bench]]\nname = "capture_variant"\ndeck = "{deck}"\n')
    run = subprocess.run(["signoff", "sim", str(config), "capture_variant", "--corner", "tt", "-j", "1",
                          "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert (run.returncode == 0) == passes, run.stdout + run.stderr
    return run.stdout.replace("capture_variant tt: ", f"{BENCH} tt: ")


# Ends of the range only, which the variants below do not read
ENDS_ONLY = ("let steps   = 12", "let steps   = 0")


# A range that captures at neither end or at both prints its capture times
# as failed, which signoff fails
@pytest.mark.parametrize("end", [("let highest = 2.5e-9", "let highest = 0.2e-9"),
                                 ("let lowest  = 0",      "let lowest  = 2.4e-9")], ids=["short", "long"])
def test_range_that_does_not_bracket_the_capture_fails(tmp_path, end):
    text = variant(tmp_path, [end], passes=False)
    assert "the measure capture_ps, first_capture_ps, root_low_ps found nothing" in text
    with pytest.raises(fifo.FifoError, match="not a figure"):
        fifo.capture_table(text, corners=("tt",))


# The first level's delays take the later half and its shrink the later fall
# and the earlier rise, whichever half is slower
@pytest.mark.parametrize("slow", ["cfhalf0 fhalf0", "cfhalf1 fhalf1"])
def test_first_level_takes_the_slower_half(tmp_path, slow):
    text = variant(tmp_path, [ENDS_ONLY, (f"{slow} 0 {{wire_half21}}", f"{slow} 0 20f")])
    found = fifo.bench_figures(text, BENCH, "tt", TABLED + list(EVENTS))
    ps = {name: found[name] * 1e12 for name in EVENTS if name.startswith("t_")}
    later = slow.split()[1][-1]
    earlier = "1" if later == "0" else "0"
    assert ps[f"t_h{later}_fall"] > ps[f"t_h{earlier}_fall"] + 5
    assert found["first_t_detect_rise_ps"] == pytest.approx(ps[f"t_h{later}_rise"] - ps["t_first_rail_rise"], abs=2)
    assert found["first_t_detect_fall_ps"] == pytest.approx(ps[f"t_h{later}_fall"] - ps["t_first_rail_fall"], abs=2)
    low = min(ps["t_h0_rise2"], ps["t_h1_rise2"]) - ps[f"t_h{later}_fall"]
    assert found["first_shrink_ps"] == pytest.approx(found["first_spacer_ps"] - low, abs=2)
