# ------------------------------------------------------------------------------
# test_fifo_gate.py  FIFO tokens through the Verilog models
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

from zolp import fifo

ROOT     = pathlib.Path(__file__).resolve().parents[1]
BENCH    = ROOT / "tests" / "cases" / "fifo_gate_tb.v"
ENDS     = ROOT / "tests" / "cases" / "fifo_gate_tb_ends.v"
POST     = ROOT / "benches" / "fifo_post.py"
LIBERTY  = ROOT / "lib" / "zolp_tt_3p30V_27C.lib"
FIGURES  = ("tokens_delivered", "tokens_in_order", "token_errors", "phantom_tokens", "cycle_ns")

# ------------------------------------------------------------------------------
# End delays of every style
# ------------------------------------------------------------------------------

def gate_arguments(style):
    """Plusargs of a gate-level run at tt, which has no bridges."""
    return fifo.environment_arguments(style, "tt", fifo.end_delays()["tt"], cells=fifo.cell_delays(LIBERTY),
                                      bridges=False)[0]


# ------------------------------------------------------------------------------
# Gate-level runs
# ------------------------------------------------------------------------------

def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


def compile_fifo(style, folder, netlist_text=None):
    """Compiled bench of a FIFO's netlist with the models' specify delays."""
    style = fifo.style_of(style)
    netlist = folder / f"zolp_fifo_{style.name}.v"
    netlist.write_text(netlist_text or fifo.verilog(style))
    models = sorted(str(ROOT / "verilog" / f"{cell}.v") for cell in fifo.PINS)
    compiled = folder / f"fifo_{style.name}.vvp"
    defines = [f"-DFIFO=zolp_fifo_{style.name}"] + (["-DLOOKAHEAD"] if style.lookahead else [])
    build = subprocess.run([tool("iverilog"), "-gspecify", *defines, "-o", str(compiled), "-s", "fifo_gate_tb",
                            str(BENCH), str(ROOT / fifo.ENVIRONMENT), str(netlist), *models],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return compiled


def simulate(style, folder, compiled, arguments):
    """Run to the deck's stop time at tt."""
    style = fifo.style_of(style)
    delays = fifo.end_delays()["tt"]

    # Bound an LP run by PS0's committed cycle, the slowest style's, until
    # the cycle file holds its own
    cycles = fifo.expected_cycles()
    release, stop = fifo.run_times(style, "tt", delays, {style.name: cycles.get(style.name, cycles["ps0"])})
    plusargs = [f"+{name}:{value}" for name, value in arguments.items()]
    plusargs += [f"+style:{style.name}", "+corner:tt", f"+tokens:{ROOT / fifo.TOKEN_FILE}",
                 f"+log:{folder / fifo.LOG_NAME}", f"+reset_ps:{round(release)}", f"+stop_ps:{round(stop)}"]
    run = subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run


def post(folder):
    return subprocess.run(["python3", str(POST), str(ROOT / fifo.TOKEN_FILE), "--log", str(folder / fifo.LOG_NAME)],
                          cwd=ROOT, capture_output=True, text=True)


def run_tokens(style, folder, netlist_text=None):
    """Figures of a gate-level token run, by the bench's own post-processing."""
    compiled = compile_fifo(style, folder, netlist_text)
    simulate(style, folder, compiled, gate_arguments(style))
    figures = post(folder)
    assert figures.returncode == 0, figures.stderr
    found = {}
    for line in figures.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def drives(folder):
    return sum(1 for line in (folder / fifo.LOG_NAME).read_text().splitlines() if line.startswith("drive "))


# ------------------------------------------------------------------------------
# Tokens of every style, design review finding R6
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("style", list(fifo.STYLES))
def test_fifo_carries_every_token(tmp_path, style):
    found = run_tokens(style, tmp_path)
    assert set(FIGURES) <= set(found)
    assert found["tokens_delivered"] == fifo.TOKENS
    assert found["tokens_in_order"] == fifo.TOKENS
    assert found["token_errors"] == 0
    assert found["phantom_tokens"] == 0


@pytest.mark.parametrize("style", list(fifo.STYLES))
def test_environment_stops_after_a_wrong_word(tmp_path, style):
    # Swap the rails of bit 0 out of stage 5, so every word arrives wrong
    text = fifo.verilog(style)
    swapped = text.replace(".Z0(z5_0_0), .Z1(z5_0_1)", ".Z0(z5_0_1), .Z1(z5_0_0)")
    assert swapped != text
    found = run_tokens(style, tmp_path, swapped)
    assert found["tokens_in_order"] == 0
    assert drives(tmp_path) < 10


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """Compiled bench of each style, shared by the refused runs."""
    folder = tmp_path_factory.mktemp("compiled")
    return {style: compile_fifo(style, folder) for style in fifo.STYLES}


def assert_refused(style, folder, binary, arguments, says):
    run = simulate(style, folder, binary, arguments)
    assert says in run.stdout
    assert not (folder / fifo.LOG_NAME).exists()
    assert post(folder).returncode != 0


MISSING = [(style, name) for style in fifo.STYLES for name in gate_arguments(style)]


@pytest.mark.parametrize("style, name", MISSING)
def test_missing_plusarg_refuses_the_run(tmp_path, compiled, style, name):
    arguments = {key: value for key, value in gate_arguments(style).items() if key != name}
    assert_refused(style, tmp_path, compiled[style], arguments, f"end delay {name} is missing")


@pytest.mark.parametrize("style", ["lp22", "lp21"])
def test_ps0_set_refused_for_an_early_done(tmp_path, compiled, style):
    arguments = {**gate_arguments("ps0"), **{key: value for key, value in gate_arguments(style).items()
                                              if not key.endswith("_early")}}
    assert_refused(style, tmp_path, compiled[style], arguments, "end delay d11_rise_early is missing")


def test_bench_needs_the_fifo_macro(tmp_path):
    build = subprocess.run([tool("iverilog"), "-o", str(tmp_path / "bench.vvp"), "-s", "fifo_gate_tb", str(BENCH),
                            str(ROOT / fifo.ENVIRONMENT)], capture_output=True, text=True)
    assert build.returncode != 0


def test_bench_without_its_times_fails(tmp_path, compiled):
    run = subprocess.run([tool("vvp"), "-n", str(compiled["ps0"]), "+stop_ps:1000"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "+reset_ps and +stop_ps are needed" in run.stdout + run.stderr


def test_unknown_style_refused(tmp_path, compiled):
    run = subprocess.run([tool("vvp"), "-n", str(compiled["ps0"]), "+style:nokit", "+corner:tt",
                          f"+tokens:{ROOT / fifo.TOKEN_FILE}", f"+log:{tmp_path / fifo.LOG_NAME}",
                          "+reset_ps:1000", "+stop_ps:2000",
                          *(f"+{name}:{value}" for name, value in gate_arguments("ps0").items())],
                         cwd=tmp_path, capture_output=True, text=True)
    assert "style nokit has no environment" in run.stdout
    assert not (tmp_path / fifo.LOG_NAME).exists()


# ------------------------------------------------------------------------------
# End delays by hand
# ------------------------------------------------------------------------------

DELAYS = {"t_eval_ps": 200, "t_eval_pc_ps": 300, "t_prech_ps": 240, "t_detect_rise_ps": 350,
          "t_detect_fall_ps": 500, "z_rise_ps": 90, "z_fall_ps": 60, "d_rise_ps": 150, "d_fall_ps": 120}
CELLS  = {"ac2_pc_q": (600, 270), "nand_late": (130, 110), "nand_done": (140, 120), "delay_a_y": (250, 230)}


def test_ps0_set_needs_no_cells():
    assert (fifo.environment_arguments("ps0", "tt", DELAYS)
            == fifo.environment_arguments("ps0", "tt", DELAYS, cells=CELLS))


@pytest.mark.parametrize("style", ["lp31", "lp22", "lp21"])
def test_other_sets_need_the_cells(style):
    with pytest.raises(fifo.FifoError, match="control cells"):
        fifo.environment_arguments(style, "tt", DELAYS)


def test_names_of_each_style():
    shared = {"left_token", "left_spacer", "d12_rise", "release"}
    after = {"d11_rise", "d11_rise_pc", "d11_fall", "d12_fall"}
    early = {"d11_rise_early", "d11_rise_pc_early", "d11_fall_early", "d12_fall_early"}
    evalb = {"left_token_eval", "left_spacer_eval"}
    expected = {"ps0": shared | after, "lp31": shared | after | evalb | {"d11_rise_eval"},
                "lp22": shared | early, "lp21": shared | early | evalb}
    for style, names in expected.items():
        assert set(fifo.environment_arguments(style, "tt", DELAYS, cells=CELLS)[0]) == names


def test_lookahead_delays_by_hand():
    own, rail_ramp, done_ramp = fifo.environment_arguments("lp31", "tt", DELAYS, cells=CELLS)
    rail = 1 + 50 + rail_ramp / 2
    done = 2 + 50 + done_ramp / 2

    # Stage 0, EVALB falling through the delay cell's rise and the NAND3's
    # late input, rising on its D(2) input, the bridges' share taken off
    assert own["left_token_eval"] == round(250 + 110 + 300 - rail)
    assert own["left_spacer_eval"] == round(140 + 240 - rail)

    # D(12), then D(13) after T_EVAL, EVALB(11), stage 11 and its detector
    assert own["d11_rise_eval"] == 200 + 250 + 110 + 300 + 350
    assert own["d11_rise"] == round(200 + 350 - done)


def test_early_done_delays_by_hand():
    own, _, done_ramp = fifo.environment_arguments("lp21", "tt", DELAYS, cells=CELLS)
    assert own["d11_rise_early"] == round(350 - 2 - 50 - done_ramp / 2)
    assert own["d11_rise_pc_early"] == 600
    assert own["d11_fall_early"] == 270
    assert own["d12_fall_early"] == 200 + 270
    assert own["d12_rise"] == 200


def test_gate_level_takes_no_bridge_share():
    own = fifo.environment_arguments("lp22", "tt", DELAYS, cells=CELLS, bridges=False)[0]
    assert own["d11_rise_early"] == 350
    assert own["left_token"] == 300
    assert own["release"] == 500


def test_early_delay_shorter_than_bridges_fails():
    # D(11) after the word takes 2 + 50 + 112.5 ps of bridges with 135 ps done
    # ramps, so 165.5 ps leaves 1 ps and 165 ps rounds to 0
    ramp = {"d_rise_ps": 135, "d_fall_ps": 135}
    own = fifo.environment_arguments("lp22", "tt", {**DELAYS, **ramp, "t_detect_rise_ps": 165.5}, cells=CELLS)[0]
    assert own["d11_rise_early"] == 1
    with pytest.raises(fifo.FifoError, match="d11_rise_early"):
        fifo.environment_arguments("lp22", "tt", {**DELAYS, **ramp, "t_detect_rise_ps": 165}, cells=CELLS)


@pytest.mark.parametrize("style", ["ps9", "", None])
def test_unknown_style_fails(style):
    with pytest.raises(fifo.FifoError):
        fifo.environment_arguments(style, "tt", DELAYS, cells=CELLS)


def test_committed_liberty_arcs():
    found = fifo.cell_delays(LIBERTY)
    assert found["ac2_pc_q"] == pytest.approx((589.631, 269.098), abs=0.01)
    assert found["nand_late"] == pytest.approx((134.989, 144.141), abs=0.01)
    assert found["nand_done"] == pytest.approx((147.018, 139.964), abs=0.01)
    assert found["delay_a_y"] == pytest.approx((333.891, 421.448), abs=0.01)


def test_liberty_without_the_cells_fails():
    with pytest.raises(fifo.FifoError, match="zolp_ac2_1"):
        fifo.cell_delays(ROOT / "tests" / "cases" / "verilog_tt.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(fifo.FifoError):
        fifo.cell_delays(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text()[:5000])
    with pytest.raises(fifo.FifoError):
        fifo.cell_delays(garbled)


# ------------------------------------------------------------------------------
# Protocol of the ends alone
# ------------------------------------------------------------------------------

# Round delays, each told apart from the others
ENDS_DELAYS = {"left_token": 300, "left_spacer": 200, "left_token_eval": 400, "left_spacer_eval": 250,
               "d11_rise": 500, "d11_rise_pc": 700, "d12_rise": 200, "d11_fall": 600, "d12_fall": 900,
               "d11_rise_eval": 800, "release": 100, "d11_rise_early": 500, "d11_rise_pc_early": 700,
               "d11_fall_early": 600, "d12_fall_early": 900}


@pytest.fixture(scope="module")
def ends(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ends")
    binary = folder / "ends.vvp"
    build = subprocess.run([tool("iverilog"), "-o", str(binary), "-s", "fifo_gate_tb_ends", str(ENDS),
                            str(ROOT / fifo.ENVIRONMENT)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return binary


def edges(binary, folder, style, stimulus, **changed):
    """{output: [(value, ps)]} of the ends under a stimulus of (ps, input, value) lines."""
    path = folder / "stimulus.txt"
    path.write_text("".join(f"{time} {name} {value:x}\n" for time, name, value in stimulus))
    delays = {**ENDS_DELAYS, **changed}
    run = subprocess.run([tool("vvp"), "-n", str(binary), f"+stimulus:{path}", f"+style:{style}", "+corner:tt",
                          f"+tokens:{ROOT / fifo.TOKEN_FILE}", f"+log:{folder / fifo.LOG_NAME}",
                          *(f"+{name}:{value}" for name, value in delays.items())],
                         cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[0] in ("fifo_env:", "fifo_gate_tb_ends:"):
            raise AssertionError(line)
        if fields[0] == "left":
            found.setdefault("left", []).append((int(fields[1], 16), int(fields[3])))
        elif fields[0] in ("d11", "d12"):
            found.setdefault(fields[0], []).append((int(fields[1]), int(fields[2])))
    return found


RELEASE = [(1000, "reset", 0), (1100, "d1", 0), (1100, "d2", 0)]


def test_lookahead_left_end_takes_the_sooner_and_the_later(ends, tmp_path):
    stimulus = RELEASE + [
        (2000, "d1", 1),                      # spacer by PC, D(2) low
        (3000, "d2", 1), (3050, "d1", 0),     # token 1, PC's 3350 before EVALB's 3400
        (4000, "d1", 1), (4100, "d2", 0),     # spacer, EVALB's 4350 after PC's 4200
        (5000, "d2", 1),                      # token 2 by EVALB alone
        (5500, "d1", 0), (5600, "d2", 0), (5700, "d1", 1),  # spacer, PC's 5900 after EVALB's 5850
        (6500, "d2", 1), (6650, "d1", 0),     # token 3, EVALB's 6900 before PC's 6950
        (8000, "stop", 0)]
    found = edges(ends, tmp_path, "lp31", stimulus)
    assert found["left"][1:] == [(0x2, 1400), (0, 2200), (0x3, 3350), (0, 4350), (0x9, 5400), (0, 5900),
                                 (0xc, 6900)]


def test_left_end_of_lp22_follows_d1_alone(ends, tmp_path):
    stimulus = RELEASE + [(2000, "d1", 1), (3000, "d2", 1), (3500, "d1", 0), (4000, "stop", 0)]
    found = edges(ends, tmp_path, "lp22", stimulus)
    assert found["left"][1:] == [(0x2, 1400), (0, 2200), (0x3, 3800)]


# Two words on stage 10's rails, the second at a given time
def words(second):
    return [(1000, "reset", 0),
            (2000, "right1", 0x2), (2000, "right0", 0xd), (2800, "right1", 0), (2800, "right0", 0),
            (second, "right1", 0x3), (second, "right0", 0xc), (second + 900, "right1", 0),
            (second + 900, "right0", 0), (8000, "stop", 0)]


@pytest.mark.parametrize("style, second, changed, rises", [
    # PC(11)'s 3600 + 700 after the word's 3400, and the other way round
    ("ps0",  2900, {}, 4300),
    ("ps0",  4000, {}, 4500),
    ("lp22", 2900, {}, 4300),
    ("lp22", 4000, {}, 4500),
    # EVALB(11)'s 2700 + 800 before PC(11)'s 4300, and the other way round
    ("lp31", 2900, {}, 3500),
    ("lp31", 2900, {"d11_rise_eval": 5000}, 4300),
    # The word's 3900 after EVALB(11)'s 3500
    ("lp31", 3400, {}, 3900),
])
def test_right_end_raises_d11(ends, tmp_path, style, second, changed, rises):
    found = edges(ends, tmp_path, style, words(second), **changed)
    assert [time for value, time in found["d11"] if value == 1] == [0, 2500, rises]
    assert [time for value, time in found["d12"] if value == 1] == [0, 2700, rises + 200]


def test_lp31_d12_waits_for_its_fall(ends, tmp_path):
    # D(11) rises at 3500 by EVALB(11), D(12) falls at 2700 + 2000
    found = edges(ends, tmp_path, "lp31", words(2900), d12_fall=2000)
    assert [time for value, time in found["d12"] if value == 1] == [0, 2700, 4700]


def test_early_done_falls_by_the_c_element(ends, tmp_path):
    found = edges(ends, tmp_path, "lp21", words(2900), d11_fall_early=250, d12_fall_early=450)
    assert [time for value, time in found["d11"] if value == 0] == [1100, 2950, 4300]
    assert [time for value, time in found["d12"] if value == 0] == [1100, 3150, 4500]


@pytest.mark.parametrize("line", ["2000 d3 1\n", "2000 d1\n", "500 d1 0\n"])
def test_garbled_stimulus_fails(ends, tmp_path, line):
    path = tmp_path / "stimulus.txt"
    path.write_text(f"1000 reset 0\n{line}8000 stop 0\n")
    run = subprocess.run([tool("vvp"), "-n", str(ends), f"+stimulus:{path}"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "fifo_gate_tb_ends: " in run.stdout + run.stderr
