# ------------------------------------------------------------------------------
# test_fifo.py  FIFO generator: stages, nets, netlists and decks
# ------------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import block_extraction as extraction
from zolp import fifo

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

# Cells of one stage, counted by hand from the architecture's stage wiring
EXPECTED = {
    "ps0":  {"zolp_dand2_1": 4,   "zolp_or2_1": 4, "zolp_c2_2": 2, "zolp_c2s_2": 1,
             "zolp_tiehi": 1, "zolp_tielo": 1},
    "lp31": {"zolp_dand2la_1": 4, "zolp_or2_1": 4, "zolp_c2_2": 2, "zolp_c2s_2": 1,
             "zolp_tiehi": 1, "zolp_tielo": 1, "zolp_nand3_1": 1, "zolp_dly4_1": 1},
    "lp22": {"zolp_dand2_1": 4,   "zolp_or2_1": 4, "zolp_c2_1": 2, "zolp_ac2_1": 1,
             "zolp_tiehi": 1, "zolp_tielo": 1},
    "lp21": {"zolp_dand2la_1": 4, "zolp_or2_1": 4, "zolp_c2_2": 2, "zolp_ac2_1": 1,
             "zolp_tiehi": 1, "zolp_tielo": 1, "zolp_nand3_1": 1, "zolp_dly4_1": 1},
}


@pytest.mark.parametrize("style", list(EXPECTED))
def test_stage_counts(style):
    assert fifo.stage_counts(style) == EXPECTED[style]


@pytest.mark.parametrize("style, buffers", [("ps0", 1), ("lp31", 2), ("lp22", 1), ("lp21", 2)])
def test_fifo_size(style, buffers):
    per_stage = sum(EXPECTED[style].values())
    assert len(fifo.fifo(style)) == fifo.STAGES * per_stage + buffers


@pytest.mark.parametrize("name", ["ps9", "PS0", "", "lp3/1", None, 0])
def test_unknown_style_fails(name):
    with pytest.raises(fifo.FifoError):
        fifo.fifo(name)


def test_stage_outside_fifo_fails():
    with pytest.raises(fifo.FifoError):
        fifo.stage("ps0", 0)
    with pytest.raises(fifo.FifoError):
        fifo.stage("ps0", fifo.STAGES + 1)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def test_ps0_wiring():
    parts = {part.name: part for part in fifo.fifo("ps0")}
    gate = parts["gate3_2"]
    assert (gate.net("B0"), gate.net("B1"), gate.net("PC")) == ("z2_2_0", "z2_2_1", "d4")
    assert (gate.net("A0"), gate.net("A1")) == ("lo3", "hi3")
    assert parts["or3_2"].net("A") == "z3_2_0"
    assert parts["root3"].cell == "zolp_c2s_2"
    assert (parts["root3"].net("S"), parts["root3"].net("Q")) == ("reset_set", "d3")


def test_lp21_wiring():
    parts = {part.name: part for part in fifo.fifo("lp21")}
    assert parts["gate3_2"].net("EVALB") == "evalb3"
    assert parts["delay3"].net("A") == "d5"
    assert [parts["nand3"].net(pin) for pin in ("A", "B", "C")] == ["late3", "d5", "resetb"]
    assert parts["or3_2"].net("A") == "z2_2_0"
    assert (parts["root3"].cell, parts["root3"].net("PC")) == ("zolp_ac2_1", "d4")


@pytest.mark.parametrize("style", list(fifo.STYLES))
def test_every_net_driven_once(style):
    parts = fifo.fifo(style)
    drivers = {}
    for part in parts:
        for pin, net in part.pins:
            if pin in fifo.OUTPUTS:
                drivers[net] = drivers.get(net, 0) + 1
    assert set(drivers.values()) == {1}
    inputs = {name for name, direction in fifo.ports(style) if direction == "input"}
    assert not inputs & set(drivers)


def test_second_driver_fails():
    parts = fifo.fifo("ps0")
    extra = fifo.instance("extra", "zolp_tiehi", HI="d5")
    with pytest.raises(fifo.FifoError, match="d5"):
        fifo.check(fifo.STYLES["ps0"], parts + [extra])


def test_undriven_net_fails():
    parts = [part for part in fifo.fifo("ps0") if part.name != "root5"]
    with pytest.raises(fifo.FifoError):
        fifo.check(fifo.STYLES["ps0"], parts)


def test_wrong_pins_fail():
    with pytest.raises(fifo.FifoError):
        fifo.instance("bad", "zolp_or2_1", A="a", B="b")


def test_pins_match_schematics():
    for cell, pins in fifo.PINS.items():
        text = open(f"cells/{cell}.cdl").read()
        found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
        assert tuple(found[1].split()) == pins + fifo.SUPPLIES


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("style", list(fifo.STYLES))
def test_verilog_compiles(style, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    netlist = tmp_path / f"zolp_fifo_{style}.v"
    netlist.write_text(fifo.verilog(style))
    models = sorted(f"verilog/{cell}.v" for cell in fifo.PINS)
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "fifo.vvp"), "-s", f"zolp_fifo_{style}",
                             str(netlist), *models], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "generated by python3 -m zolp.fifo" in netlist.read_text().splitlines()[0]


# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

def test_block_holds_four_fifos_and_their_buffers():
    parts = fifo.block()
    outputs = sum(1 for style in fifo.STYLES for _, direction in fifo.ports(style) if direction == "output")
    assert len(parts) == sum(len(fifo.fifo(style)) for style in fifo.STYLES) + outputs + 3
    assert len({part.name for part in parts}) == len(parts)


# Every library cell placed, zolp_nand2_1 and zolp_c2s_1 as spares tied low
def test_block_places_every_library_cell():
    placed = {part.cell for part in fifo.block()}
    assert placed == set(fifo.PINS)
    spare = {part.name: part for part in fifo.block()}["spare_nand2_1"]
    assert spare.pins == (("A", "spare_low"), ("B", "spare_low"), ("Y", "spare_out_nand2_1"))
    assert ("spare_out_nand2_1", "output") in fifo.block_ports()
    assert {part.name for part in fifo.block() if part.name.startswith("spare")} == {
        "spare_tielo", "spare_nand2_1", "spare_c2s_1"}


def test_block_shares_reset_alone():
    readers = {part.name for part in fifo.block() if "RESET" in dict(part.pins).values()}
    assert readers == {"ps0_reset_buffer", "lp31_reset_buffer", "lp31_resetb_inverter", "lp22_reset_buffer",
                       "lp21_reset_buffer", "lp21_resetb_inverter"}
    assert fifo.block_net("lp22", "d4") == "lp22_d4"


def test_block_outputs_buffered():
    parts = {part.name: part for part in fifo.block()}
    buffer = parts["lp31_buffer_z10_2_1"]
    assert (buffer.cell, buffer.net("A"), buffer.net("Y")) == ("zolp_buf_2", "lp31_z10_2_1", "lp31_out_z10_2_1")
    outputs = [name for name, direction in fifo.block_ports() if direction == "output"]
    assert all(name.split("_")[1] == "out" for name in outputs)


def test_block_second_driver_fails():
    extra = fifo.instance("extra", "zolp_tiehi", HI="lp22_d5")
    with pytest.raises(fifo.FifoError, match="lp22_d5"):
        fifo.check_nets(fifo.block_ports(), fifo.block() + [extra])


def test_block_verilog_compiles(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    netlist = tmp_path / "zolp_fifos.v"
    netlist.write_text(fifo.block_verilog())
    models = sorted(f"verilog/{cell}.v" for cell in fifo.PINS)
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "block.vvp"), "-s", "zolp_fifos", str(netlist),
                             *models], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# ------------------------------------------------------------------------------
# End delays and deck
# ------------------------------------------------------------------------------

DELAYS = {"t_eval_ps": 200, "t_eval_pc_ps": 220, "t_prech_ps": 240, "t_detect_rise_ps": 350,
          "t_detect_fall_ps": 330, "z_rise_ps": 120, "z_fall_ps": 90, "d_rise_ps": 150, "d_fall_ps": 120}


def table(tmp_path, text):
    path = tmp_path / "end_delays.toml"
    path.write_text(text)
    return path


def corner_text(name, values):
    return f"[{name}]\n" + "".join(f"{key} = {value}\n" for key, value in values.items())


def test_end_delays_read(tmp_path):
    path = table(tmp_path, corner_text("tt", DELAYS) + corner_text("ss", DELAYS))
    assert fifo.end_delays(path)["ss"]["t_prech_ps"] == 240


@pytest.mark.parametrize("text", [
    "",
    "[tt]\nt_eval_ps = 200\n",
    corner_text("tt", {**DELAYS, "t_eval_ps": 0}),
    corner_text("tt", {**DELAYS, "t_eval_ps": -5}),
    corner_text("tt", {**DELAYS, "t_eval_ps": '"fast"'}),
    "[tt\nt_eval_ps = 200\n",
])
def test_end_delays_garbled_fail(tmp_path, text):
    with pytest.raises(fifo.FifoError):
        fifo.end_delays(table(tmp_path, text))


def test_end_delays_missing_file_fails(tmp_path):
    with pytest.raises(fifo.FifoError):
        fifo.end_delays(tmp_path / "none.toml")


def test_environment_delay_by_hand():
    own, rail_ramp, done_ramp = fifo.environment_arguments("ps0", "tt", DELAYS)

    # D(11) after stage 10's last rail is T_EVAL + T_DETECT = 550 ps, less
    # 1 ps into the environment, 50 ps out of it, 1 ps through its inverter
    # and half of D's ramp
    ramp = (150 / 0.6 + 120 / 0.6) / 2
    assert done_ramp == pytest.approx(ramp)
    assert own["d11_rise"] == round(550 - 2 - 50 - ramp / 2)

    # D(12) after D(11) starts at an output of the environment, so both
    # edges cross the same bridge and nothing is taken off
    assert own["d12_rise"] == 200

    # The falling rail's ramp is the shorter one, so both orders give the mean
    swapped = {**DELAYS, "z_rise_ps": 90, "z_fall_ps": 120}
    assert fifo.environment_arguments("ps0", "tt", swapped)[1] == pytest.approx(rail_ramp)


def test_end_scale_shortens_every_delay():
    own = fifo.environment_arguments("ps0", "tt", DELAYS)[0]
    short = fifo.environment_arguments("ps0", "tt", DELAYS, 0.9)[0]
    assert own["d11_rise"] - short["d11_rise"] == pytest.approx(0.1 * 550, abs=1)
    assert own["d12_rise"] - short["d12_rise"] == pytest.approx(0.1 * 200, abs=1)


def test_delay_shorter_than_bridges_fails():
    # The spacer's bridges take 1 + 50 + 100 ps with 120 ps rail ramps
    ramp = {"z_rise_ps": 120, "z_fall_ps": 120}
    fifo.environment_arguments("ps0", "tt", {**DELAYS, **ramp, "t_prech_ps": 152})
    with pytest.raises(fifo.FifoError, match="left_spacer"):
        fifo.environment_arguments("ps0", "tt", {**DELAYS, **ramp, "t_prech_ps": 151})


def test_expected_cycle_by_hand():
    assert fifo.expected_cycle_ps("ps0", DELAYS) == 3 * 200 + 2 * 350 + 240
    assert fifo.expected_cycle_ps("lp21", DELAYS) == 2 * 200 + 350


CYCLES = {"ps0": {"tt": 2000, "ss": 3000}}


def test_deck():
    text = fifo.deck("ps0", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES, wires=False)
    for part in fifo.block_fifo("ps0"):
        assert len(re.findall(rf"(?m)^x{part.name} ", text)) == 1
    assert text.count(".model environment d_cosim") == 2
    assert re.search(r"(?m)^\.if \(vdd == 3\.3\)$", text) and re.search(r"(?m)^\.elseif \(vdd == 3\.0\)$", text)
    assert '"+tokens:fifo_tokens.hex"' in text
    assert 'shell ln -sf "$ROOT/tests/cases/fifo_tokens.hex" fifo_tokens.hex' in text

    # Stop time by count of cycles: reset, fill and 64 x 1.3 cycles
    stage = 200 + 350
    stop = {corner: 30 * stage + 200 + 10 * stage + 64 * 1.3 * cycle for corner, cycle in CYCLES["ps0"].items()}
    assert (f".param stop      = {{vdd == 3.3 ? {stop['tt'] * 1e-12:.4g} : vdd == 3.0 ? {stop['ss'] * 1e-12:.4g}"
            " : -1}") in text


def test_deck_measures_token_zero():
    text = fifo.deck("ps0", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES, wires=False)
    first = fifo.first_token(fifo.TOKEN_FILE)
    net = fifo.block_net("ps0", fifo.rail(fifo.STAGES, 0, first & 1))
    assert f".meas tran t_right_0  when v({net})='vdd / 2' rise=1" in text


def test_deck_spoils_the_start():
    text = fifo.deck("ps0", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES, wires=False)
    spoiled = set(re.findall(r"v\((\w+)\)=\{vdd\}", "\n".join(re.findall(r"(?m)^\.ic .*$", text))))
    inner = {fifo.block_net("ps0", fifo.rail(number, bit, value)) for number in range(1, fifo.STAGES)
             for bit in range(fifo.BITS) for value in fifo.RAILS}
    assert spoiled == inner


# ------------------------------------------------------------------------------
# Wires of the routed block
# ------------------------------------------------------------------------------

def wired_deck(ss_text=None):
    parasitics = {"tt": fifo.spef.read(extraction("ps0", 10)),
                  "ss": fifo.spef.read(ss_text or extraction("ps0", 20))}
    return fifo.deck("ps0", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES, parasitics=parasitics)


def test_deck_carries_each_corners_wires():
    text = wired_deck()
    tt = text[text.index("* Wires of zolp_fifos at tt"):text.index("* Wires of zolp_fifos at ss")]
    ss = text[text.index("* Wires of zolp_fifos at ss"):text.index(".endif", text.index("* Wires of zolp_fifos at ss"))]
    assert re.search(r"(?m)^Rtt_ps0_d5_\d+ ps0_d5 ps0_d5__ps0_gate4_0_PC 10$", tt)
    assert re.search(r"(?m)^Rss_ps0_d5_\d+ ps0_d5 ps0_d5__ps0_gate4_0_PC 20$", ss)
    assert re.search(r"(?m)^\.elseif \(vdd == 3\.0\)\n\* Wires of zolp_fifos at ss$", text)


def test_deck_pins_land_on_their_pieces():
    text = wired_deck()
    line = next(line for line in text.splitlines() if line.startswith("xps0_gate4_0 "))
    assert "ps0_d5__ps0_gate4_0_PC" in line.split()
    assert line.split()[6:8] == ["ps0_z4_0_0", "ps0_z4_0_1"]


def test_deck_net_missing_from_extraction_fails():
    with pytest.raises(fifo.FifoError, match="missing from the extraction: ps0_d5"):
        wired_deck(extraction("ps0", 20, leave_out=("ps0_d5",)))


def test_deck_corners_on_other_nodes_fail():
    # The ss extraction joins every pin straight to its driver's node
    with pytest.raises(fifo.FifoError, match="other nodes at ss"):
        wired_deck(extraction("ps0", 0))


def test_deck_without_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fifo.decks, "PARASITICS", str(tmp_path / "none.{corner}.spef"))
    with pytest.raises(fifo.FifoError, match="parasitics of zolp_fifos at tt"):
        fifo.deck("ps0", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES)


def test_cycles_read(tmp_path):
    path = tmp_path / "cycles.toml"
    path.write_text("[ps0]\ntt = 2250\nss = 3450\n")
    assert fifo.expected_cycles(path)["ps0"]["ss"] == 3450


@pytest.mark.parametrize("text", ["[ps9]\ntt = 2250\n", "[ps0]\ntt = 0\n", "[ps0]\ntt = -1\n",
                                  "[ps0]\ntt = \"slow\"\n", "ps0 = 3\n", "[ps0\n"])
def test_cycles_garbled_fail(tmp_path, text):
    path = tmp_path / "cycles.toml"
    path.write_text(text)
    with pytest.raises(fifo.FifoError):
        fifo.expected_cycles(path)


def test_run_times_need_the_corner():
    with pytest.raises(fifo.FifoError, match="ss"):
        fifo.run_times("ps0", "ss", DELAYS, {"ps0": {"tt": 2000}})


def test_deck_needs_both_corners():
    with pytest.raises(fifo.FifoError, match="ss"):
        fifo.deck("ps0", delays={"tt": DELAYS}, cycles=CYCLES, wires=False)


def test_deck_needs_the_styles_cycle():
    with pytest.raises(fifo.FifoError, match="no expected cycle of LP3/1"):
        fifo.deck("lp31", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES, wires=False, cells=LP_CELLS)


# ------------------------------------------------------------------------------
# Lookahead and early-done decks
# ------------------------------------------------------------------------------

LP_CELLS  = {corner: {"ac2_pc_q": (600, 270), "nand_late": (130, 110), "nand_done": (140, 120),
                      "delay_a_y": (250, 230)} for corner in ("tt", "ss")}
LP_CYCLES = {name: {"tt": 2000, "ss": 3000} for name in fifo.STYLES}


def lookahead_deck(style="lp31"):
    return fifo.deck(style, delays={"tt": DELAYS, "ss": DELAYS}, cycles=LP_CYCLES, wires=False, cells=LP_CELLS)


def test_lookahead_deck_passes_its_own_delays():
    text = lookahead_deck()
    own, _, _ = fifo.environment_arguments("lp31", "tt", DELAYS, cells=LP_CELLS["tt"])
    for name, value in own.items():
        assert f'"+{name}:{value}"' in text
    assert '"+d11_rise_eval:' in text and '"+d11_rise_early:' not in text


def test_lookahead_deck_writes_every_margin_wave():
    text = lookahead_deck()
    written = re.search(r"(?m)^wrdata (\S+) (.*)$", text)
    assert written[1] == fifo.MARGIN_WAVES == bench_module("fifo_post").WAVE_NAME
    assert written[2].split() == bench_module("fifo_margins").vector_names()
    assert "let x1_10_3 = v(xlp31_gate10_3.x1)" in text
    assert "let evalb_4_2 = v(lp31_evalb4)" in text
    assert "let z0_1_0 = v(lp31_z1_0_0)" in text and "let z1_10_3 = v(lp31_z10_3_1)" in text
    assert text.split(".control\n", 1)[1].split("\n.endc", 1)[0].endswith("\nquit")


def test_ps0_deck_writes_no_waves():
    text = fifo.deck("ps0", delays={"tt": DELAYS, "ss": DELAYS}, cycles=CYCLES, wires=False)
    control = text.split(".control\n", 1)[1].split("\n.endc", 1)[0].splitlines()
    assert [line for line in control if line.startswith(("run", "wrdata"))] == []
    assert control[:2] == ['shell ln -sf "$ROOT/build/fifo/fifo_env.vvp" fifo_env.vvp',
                           'shell ln -sf "$ROOT/tests/cases/fifo_tokens.hex" fifo_tokens.hex']


@pytest.mark.parametrize("style, loads", [
    ("ps0",  {"zolp_dand2_1": 8}),
    ("lp31", {"zolp_dand2la_1": 8, "zolp_nand3_1": 1, "zolp_dly4_1": 1}),
    ("lp22", {"zolp_dand2_1": 8, "zolp_ac2_1": 2, "zolp_or2_1": 4}),
    ("lp21", {"zolp_dand2la_1": 8, "zolp_nand3_1": 1, "zolp_dly4_1": 1, "zolp_ac2_1": 2, "zolp_or2_1": 4}),
])
def test_end_loads_of_each_style(style, loads):
    cells = [line.split()[-1] for line in fifo.end_loads(style) if line.startswith("x")]
    found = {cell: cells.count(cell) for cell in set(cells) - {"zolp_tiehi", "zolp_tielo"}}
    assert found == loads


def test_end_loads_sit_on_the_styles_nets():
    lines = fifo.end_loads("lp21")
    assert "xstage0_delay lp21_d2 stage0_late vdd 0 zolp_dly4_1" in lines
    assert "xstage0_nand stage0_late lp21_d2 end_high stage0_evalb vdd 0 zolp_nand3_1" in lines
    assert "xstage11_root end_low end_low lp21_d12 end_low stage11_done vdd 0 zolp_ac2_1" in lines
    assert "xstage11_or2 lp21_z10_2_0 lp21_z10_2_1 stage11_any_2 vdd 0 zolp_or2_1" in lines


def test_lookahead_deck_reads_the_committed_liberty():
    text = fifo.deck("lp31", delays={"tt": DELAYS, "ss": DELAYS}, cycles=LP_CYCLES, wires=False)
    own, _, _ = fifo.environment_arguments("lp31", "tt", DELAYS, cells=fifo.cell_delays(fifo.ROOT / fifo.LIBERTY["tt"]))
    assert f'"+left_token_eval:{own["left_token_eval"]}"' in text


def bench_module(name):
    """A post-processing script of benches/, loaded as a module."""
    sys.path.insert(0, str(fifo.ROOT / "benches"))
    try:
        spec = importlib.util.spec_from_file_location(name, fifo.ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.pop(0)
    return module


@pytest.mark.parametrize("name", ["fifo_ps0", "fifo_lp31"])
def test_may_fail_matches_the_deck(name):
    config = tomllib.loads(open("signoff/zolp.toml").read())
    bench = [bench for bench in config["bench"] if bench["name"] == name]
    assert len(bench) == 1
    assert bench[0]["may_fail"] == fifo.optional_measures(fifo.first_token(fifo.TOKEN_FILE))


# ------------------------------------------------------------------------------
# Summary lines of signoff sim
# ------------------------------------------------------------------------------

LINE = ("timing_ps0 tt: t_b1_rise=5.2747e-09, t_z_rise=5.4471e-09, t_d_rise=5.9656e-09, t_pc_rise=1.1552e-08, "
        "t_z_fall=1.1768e-08, t_d_fall=1.2519e-08, t_pc_fall=1.6742e-08, t_z_rise_pc=1.7039e-08, "
        "t_eval_ps=172.36, t_eval_pc_ps=297.89, t_prech_ps=216.16, t_detect_rise_ps=518.51, "
        "t_detect_fall_ps=751.19, z_rise=8.821e-11, z_fall=5.8641e-11, d_rise=2.0535e-10, d_fall=1.927e-10, "
        "z_rise_ps=88.21, z_fall_ps=58.641, d_rise_ps=205.35, d_fall_ps=192.7")


def test_summary_line_is_read():
    found = fifo.bench_figures(LINE, "timing_ps0", "tt", fifo.END_KEYS)
    assert found["t_eval_ps"] == pytest.approx(172.36)
    assert found["t_detect_rise_ps"] == pytest.approx(518.51)


@pytest.mark.parametrize("text, says", [
    ("",                                                       "0 summary lines"),
    (LINE + "\n" + LINE,                                       "2 summary lines"),
    (LINE.replace("t_eval_ps=172.36", "t_eval_ps=17x2.36"),    "not a figure"),
    (LINE.replace("t_eval_ps=172.36, ", "t_eval_ps 172.36, "), "not a figure"),
    (LINE.replace(", d_fall_ps=192.7", ""),                    "no d_fall_ps"),
    (LINE.replace("t_prech_ps=216.16", "t_prech_ps=nan"),      "no t_prech_ps"),
    (LINE.replace("timing_ps0 tt", "timing_ps0 ss"),           "0 summary lines"),
], ids=["empty", "twice", "garbled-number", "garbled-line", "missing", "not-a-number", "other-corner"])
def test_bad_summary_fails(text, says):
    with pytest.raises(ValueError, match=says):
        fifo.bench_figures(text, "timing_ps0", "tt", fifo.END_KEYS)
