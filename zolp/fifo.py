# ------------------------------------------------------------------------------
# fifo.py  FIFO netlists and token decks of the four styles
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from zolp import liberty, spef
from zolp.verilog import delays as arc_delays

ROOT = pathlib.Path(__file__).resolve().parent.parent

BITS   = 4
STAGES = 10
RAILS  = (0, 1)            # false rail, true rail

# Token bench
TOKENS        = 64
CYCLE_MARGIN  = 1.3        # expected cycles simulated per token
RESET_STAGES  = 30         # nominal stage delays of RESET from t = 0
STEP_LIMIT_PS = 50         # transient step limit, the architecture, section 9
RESET_RAMP_PS = 200

TOKEN_FILE  = "tests/cases/fifo_tokens.hex"
PARASITICS  = "build/block/zolp_fifos.{corner}.spef"
LIBERTY     = {"tt": "lib/zolp_tt_3p30V_27C.lib", "ss": "lib/zolp_ss_3p00V_125C.lib"}
END_DELAYS  = "benches/fifo_end_delays.toml"
CYCLES      = "benches/fifo_cycles.toml"
ENVIRONMENT = "benches/fifo_env.v"
COMPILED    = "build/fifo/fifo_env.vvp"
LOG_NAME    = "fifo_env.txt"

# Links in the run folder to the compiled environment and its tokens
COMPILED_LINK = "fifo_env.vvp"
TOKEN_LINK    = "fifo_tokens.hex"

# Locked corners and their supplies
CORNER_SUPPLIES = (("tt", 3.3), ("ss", 3.0))


class FifoError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Styles
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Style:
    name:  str
    title: str
    gate:  str
    early: bool            # done detected before the gates, on their inputs

    @property
    def lookahead(self):
        return self.gate == "zolp_dand2la_1"


STYLES = {
    "ps0":  Style("ps0",  "PS0",   "zolp_dand2_1",   early=False),
    "lp31": Style("lp31", "LP3/1", "zolp_dand2la_1", early=False),
    "lp22": Style("lp22", "LP2/2", "zolp_dand2_1",   early=True),
    "lp21": Style("lp21", "LP2/1", "zolp_dand2la_1", early=True),
}


def style_of(name):
    if isinstance(name, Style) and STYLES.get(name.name) == name:
        return name
    if not isinstance(name, str) or name not in STYLES:
        raise FifoError(f"unknown FIFO style {name!r}, not one of {', '.join(STYLES)}")
    return STYLES[name]


# ------------------------------------------------------------------------------
# Cells and their pins
# ------------------------------------------------------------------------------

# Pin order of each cell's schematic, power last
PINS = {
    "zolp_dand2_1":   ("A0", "A1", "B0", "B1", "PC", "Z0", "Z1"),
    "zolp_dand2la_1": ("A0", "A1", "B0", "B1", "PC", "EVALB", "Z0", "Z1"),
    "zolp_or2_1":     ("A", "B", "Y"),
    "zolp_c2_1":      ("A", "B", "Q"),
    "zolp_c2s_1":     ("A", "B", "S", "Q"),
    "zolp_ac2_1":     ("A", "B", "PC", "S", "Q"),
    "zolp_nand2_1":   ("A", "B", "Y"),
    "zolp_inv_1":     ("A", "Y"),
    "zolp_buf_2":     ("A", "Y"),
    "zolp_tiehi":     ("HI",),
    "zolp_tielo":     ("LO",),
}
OUTPUTS = {"Z0", "Z1", "Y", "Q", "HI", "LO"}
SUPPLIES = ("VDD", "VSS")


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple            # (pin, net) in the schematic's order

    def net(self, pin):
        return dict(self.pins)[pin]


def instance(name, cell, **nets):
    order = PINS[cell]
    if set(nets) != set(order):
        raise FifoError(f"{name}: pins {sorted(nets)} are not those of {cell}")
    return Instance(name, cell, tuple((pin, nets[pin]) for pin in order))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def rail(stage, bit, value):
    """Rail of a bit at the output of a stage; stage 0 is the left input."""
    return f"z{stage}_{bit}_{value}"


def done(stage):
    return f"d{stage}"


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def stage(style, number):
    """Instances of one stage of a FIFO."""
    style = style_of(style)
    if not 1 <= number <= STAGES:
        raise FifoError(f"stage {number} is outside 1 to {STAGES}")
    n, high, low = number, f"hi{number}", f"lo{number}"
    parts = [instance(f"tiehi{n}", "zolp_tiehi", HI=high),
             instance(f"tielo{n}", "zolp_tielo", LO=low)]

    # Gates, operand A the constant 1
    for bit in range(BITS):
        nets = dict(A0=low, A1=high, B0=rail(n - 1, bit, 0), B1=rail(n - 1, bit, 1), PC=done(n + 1),
                    Z0=rail(n, bit, 0), Z1=rail(n, bit, 1))
        if style.lookahead:
            nets["EVALB"] = f"evalb{n}"
        parts.append(instance(f"gate{n}_{bit}", style.gate, **nets))

    # EVALB(N) = NAND(D(N+2), RESETB)
    if style.lookahead:
        parts.append(instance(f"nand{n}", "zolp_nand2_1", A=done(n + 2), B="resetb", Y=f"evalb{n}"))

    # Completion detector, on the outputs or on the inputs
    seen = n - 1 if style.early else n
    for bit in range(BITS):
        parts.append(instance(f"or{n}_{bit}", "zolp_or2_1", A=rail(seen, bit, 0), B=rail(seen, bit, 1),
                              Y=f"any{n}_{bit}"))
    for half in range(BITS // 2):
        parts.append(instance(f"ce{n}_{half}", "zolp_c2_1", A=f"any{n}_{2 * half}", B=f"any{n}_{2 * half + 1}",
                              Q=f"half{n}_{half}"))
    if style.early:
        parts.append(instance(f"root{n}", "zolp_ac2_1", A=f"half{n}_0", B=f"half{n}_1", PC=done(n + 1),
                              S="reset_set", Q=done(n)))
    else:
        parts.append(instance(f"root{n}", "zolp_c2s_1", A=f"half{n}_0", B=f"half{n}_1", S="reset_set",
                              Q=done(n)))
    return parts


def stage_counts(style):
    """Cells of one stage with their numbers of instances."""
    return cell_counts(stage(style, 1))


def cell_counts(parts):
    counts = {}
    for part in parts:
        counts[part.cell] = counts.get(part.cell, 0) + 1
    return counts


# ------------------------------------------------------------------------------
# FIFO
# ------------------------------------------------------------------------------

def ports(style):
    """(net, direction) of a FIFO's ports, in order."""
    style = style_of(style)
    found = [("RESET", "input")]
    found += [(rail(0, bit, value), "input") for bit in range(BITS) for value in RAILS]
    found += [(rail(STAGES, bit, value), "output") for bit in range(BITS) for value in RAILS]
    found += [(done(1), "output"), (done(2), "output"), (done(STAGES + 1), "input")]
    if style.lookahead:
        found.append((done(STAGES + 2), "input"))
    return found


def fifo(style):
    """Instances of a whole FIFO with its RESET and RESETB buffers."""
    style = style_of(style)
    parts = [instance("reset_buffer", "zolp_buf_2", A="RESET", Y="reset_set")]
    if style.lookahead:
        parts.append(instance("resetb_inverter", "zolp_inv_1", A="RESET", Y="resetb"))
    for number in range(1, STAGES + 1):
        parts += stage(style, number)
    check(style, parts)
    return parts


def check(style, parts):
    """Every net of a FIFO driven once and read, every input driven."""
    check_nets(ports(style), parts)


def check_nets(port_list, parts):
    """Every net driven once and read, every input driven."""
    drivers, readers = {}, {}
    for name, direction in port_list:
        (drivers if direction == "input" else readers).setdefault(name, []).append("port")
    names = set()
    for part in parts:
        if part.name in names:
            raise FifoError(f"instance {part.name} appears twice")
        names.add(part.name)
        for pin, net in part.pins:
            (drivers if pin in OUTPUTS else readers).setdefault(net, []).append(f"{part.name}.{pin}")
    for net, where in drivers.items():
        if len(where) > 1:
            raise FifoError(f"net {net} has {len(where)} drivers: {', '.join(where)}")
        if net not in readers:
            raise FifoError(f"net {net} is driven by {where[0]} and read by nothing")
    undriven = sorted(set(readers) - set(drivers))
    if undriven:
        raise FifoError(f"nets read but not driven: {', '.join(undriven)}")


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

def verilog(style):
    """Structural Verilog of one FIFO."""
    style = style_of(style)
    return module_text(module_name(style), f"{style.title} FIFO, {BITS} bits by {STAGES} stages", ports(style),
                       fifo(style))


def module_text(module, title, port_list, parts):
    """Structural Verilog of one module of row cells."""
    port_names = {name for name, _ in port_list}
    wires = sorted({net for part in parts for _, net in part.pins} - port_names, key=natural)
    lines = [f"// {module}.v  generated by python3 -m zolp.fifo, do not edit",
             f"// {title}",
             "",
             f"module {module} ("]
    lines += [f"  {name}," for name, _ in port_list[:-1]] + [f"  {port_list[-1][0]}", ");", ""]
    lines += [f"  {direction:6s} {name};" for name, direction in port_list]
    lines += ["", "  supply1 VDD;", "  supply0 VSS;", ""]
    lines += [f"  wire   {net};" for net in wires]
    lines.append("")
    for part in parts:
        pins = ", ".join(f".{pin}({net})" for pin, net in part.pins)
        lines.append(f"  {part.cell} {part.name} ({pins}, .VDD(VDD), .VSS(VSS));")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def module_name(style):
    return f"zolp_fifo_{style.name}"


def natural(text):
    return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", text)]


# ------------------------------------------------------------------------------
# Routed block of the four FIFOs
# ------------------------------------------------------------------------------

BLOCK = "zolp_fifos"


def block_net(style, net):
    """A FIFO's net in the block, RESET shared by every FIFO."""
    return net if net == "RESET" else f"{style_of(style).name}_{net}"


def output_port(style, net):
    """Block port of a FIFO output, driven by its buffer."""
    return f"{style_of(style).name}_out_{net}"


def block_ports():
    """(net, direction) of the block's ports, in order."""
    found = [("RESET", "input")]
    for style in STYLES.values():
        for net, direction in ports(style):
            if net == "RESET":
                continue
            if direction == "input":
                found.append((block_net(style, net), "input"))
            else:
                found.append((output_port(style, net), "output"))
    return found


def block_fifo(style):
    """Instances of one FIFO in the block, with the buffers of its outputs."""
    style = style_of(style)
    parts = [Instance(f"{style.name}_{part.name}", part.cell,
                      tuple((pin, block_net(style, net)) for pin, net in part.pins))
             for part in fifo(style)]
    for net, direction in ports(style):
        if direction == "output":
            parts.append(instance(f"{style.name}_buffer_{net}", "zolp_buf_2", A=block_net(style, net),
                                  Y=output_port(style, net)))
    return parts


def block():
    """Instances of the routed block."""
    parts = [part for style in STYLES.values() for part in block_fifo(style)]
    check_nets(block_ports(), parts)
    return parts


def block_verilog():
    """Structural Verilog of the routed block."""
    return module_text(BLOCK, f"The four FIFOs, {BITS} bits by {STAGES} stages each, with buffered outputs",
                       block_ports(), block())


# ------------------------------------------------------------------------------
# End delays of the environment
# ------------------------------------------------------------------------------

END_KEYS = ("t_eval_ps", "t_eval_pc_ps", "t_prech_ps", "t_detect_rise_ps", "t_detect_fall_ps",
            "z_rise_ps", "z_fall_ps", "d_rise_ps", "d_fall_ps")


def read_table(path, what):
    """A TOML table of a committed file."""
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FifoError(f"{what} {path}: {error}") from None


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FifoError(f"{where} = {value!r}, not a positive number")
    return value


def end_delays(path=None):
    """{corner: {key: ps}} of the committed end delays, every key a positive number."""
    path = path or ROOT / END_DELAYS
    return checked_end_delays(read_table(path, "end delays"), f"end delays {path}")


def checked_end_delays(table, where):
    corners = {name: values for name, values in table.items() if isinstance(values, dict)}
    if not corners:
        raise FifoError(f"{where}: no corner table")
    for name, values in corners.items():
        missing = [key for key in END_KEYS if key not in values]
        if missing:
            raise FifoError(f"{where}: corner {name} lacks {', '.join(missing)}")
        for key in END_KEYS:
            positive(values[key], f"{where}: {name}.{key}")
    return corners


def bench_figures(text, bench, corner, names):
    """{name: value} of one summary line that signoff sim prints for a bench."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise FifoError(f"{len(lines)} summary lines of {bench} at {corner}")
    found = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise FifoError(f"{bench}: {item!r} is not a figure") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise FifoError(f"{bench} prints no {', '.join(missing)} at {corner}")
    return found


def end_delay_table(text, corners=("tt", "ss")):
    """Text of the end delay file from the timing bench's summary lines."""
    lines = [f"# {END_DELAYS.split('/')[-1]}  generated by python3 -m zolp.fifo --end-delays, do not edit",
             "# End delays of the FIFO environment, ps, from signoff sim of timing_ps0"]
    for corner in corners:
        found = bench_figures(text, "timing_ps0", corner, END_KEYS)
        lines += ["", f"[{corner}]"]
        lines += [f"{key:16s} = {found[key]:.2f}" for key in END_KEYS]
    return "\n".join(lines) + "\n"


def write_end_delays(path):
    """Run the timing bench at both corners and write the end delay file."""
    run = subprocess.run(["signoff", "sim", "signoff/zolp.toml", "timing_ps0"], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise FifoError(f"signoff sim timing_ps0 failed: {run.stdout[-500:]}{run.stderr[-500:]}")
    text = end_delay_table(run.stdout)
    checked_end_delays(tomllib.loads(text), "measured end delays")
    pathlib.Path(path).write_text(text)


EXPRESSIONS = {"ps0":  "3 T_EVAL + 2 T_DETECT + T_PRECH",
               "lp31": "3 T_EVAL + T_DETECT",
               "lp22": "2 T_EVAL + 2 T_DETECT",
               "lp21": "2 T_EVAL + T_DETECT"}


def expected_cycle_ps(style, delays):
    """The reference's cycle expression for a style, ps."""
    style = style_of(style)
    t_eval, t_prech = delays["t_eval_ps"], delays["t_prech_ps"]
    t_detect = delays["t_detect_rise_ps"]
    terms = {"ps0":  3 * t_eval + 2 * t_detect + t_prech,
             "lp31": 3 * t_eval + t_detect,
             "lp22": 2 * t_eval + 2 * t_detect,
             "lp21": 2 * t_eval + t_detect}
    return terms[style.name]


# ------------------------------------------------------------------------------
# Token deck
# ------------------------------------------------------------------------------

# Bridges: thresholds at half VDD, 1 ps into the environment and one step
# limit out of it. The environment's own delays take out the bridges' time
# and half of each output ramp.
BRIDGE_PS = 1

# Hold the co-simulation's output delay at the step limit or more. A shorter
# one makes d_cosim cut the analog step back past an output that Icarus has
# already made, and ngspice then logs time reversals.
COSIM_DELAY_PS = STEP_LIMIT_PS


def ramp_ps(rise_20_80):
    """Full linear ramp whose 20-80 % time matches a measured one."""
    return rise_20_80 / 0.6


# Arcs on the ends' control paths, at the Verilog models' table point
CELL_ARCS = {"ac2_pc_q": ("zolp_ac2_1", "PC", "Q"),
             "nand_a_y": ("zolp_nand2_1", "A", "Y")}


def cell_delays(path):
    """{arc: (rise ps, fall ps)} of the cells on the ends' control paths, from one Liberty file."""
    try:
        library = liberty.read(path)
        found = {}
        for name, (cell, related, pin) in CELL_ARCS.items():
            arcs = arc_delays(library, cell)
            if (related, pin) not in arcs:
                raise FifoError(f"Liberty {path}: {cell} has no arc from {related} to {pin}")
            found[name] = tuple(1000 * value for value in arcs[related, pin])
    except (OSError, liberty.LibertyError) as error:
        raise FifoError(f"Liberty {path}: {error}") from None
    for name, edges in found.items():
        for edge in edges:
            positive(edge, f"Liberty {path}: {name}")
    return found


def environment_arguments(style, corner, delays, scale=1.0, cells=None, bridges=True):
    """Plusargs of the environment at one corner, delays in ps, each intended delay times scale.

    cells gives the control cells' delays that the lookahead and early-done
    ends need. Without bridges, as in a gate-level run, every delay is the
    intended one in full."""
    style = style_of(style)
    if (style.early or style.lookahead) and cells is None:
        raise FifoError(f"{corner}: the {style.title} ends need the control cells' delays")
    rail_ramp = (ramp_ps(delays["z_rise_ps"]) + ramp_ps(delays["z_fall_ps"])) / 2
    done_ramp = (ramp_ps(delays["d_rise_ps"]) + ramp_ps(delays["d_fall_ps"])) / 2
    overhead_rail = BRIDGE_PS + COSIM_DELAY_PS + rail_ramp / 2 if bridges else 0
    overhead_done = 2 * BRIDGE_PS + COSIM_DELAY_PS + done_ramp / 2 if bridges else 0
    t_eval, t_eval_pc, t_prech = delays["t_eval_ps"], delays["t_eval_pc_ps"], delays["t_prech_ps"]
    t_detect, t_detect_fall = delays["t_detect_rise_ps"], delays["t_detect_fall_ps"]

    # Every style. Take the bridges' share only from a delay that starts at a
    # sensed net. One that starts at another output of the environment
    # crosses the same bridge and ramp at both ends.
    intended = {
        "left_token":  (t_eval_pc, overhead_rail),
        "left_spacer": (t_prech, overhead_rail),
        "d12_rise":    (t_eval, 0),
        "release":     (t_detect_fall, overhead_done),
    }

    # Stage 11's detector, early on the gates' inputs or after the gates
    if style.early:
        enable, clear = cells["ac2_pc_q"]
        intended.update({
            "d11_rise_early":    (t_detect, overhead_done),
            "d11_rise_pc_early": (enable, 0),
            "d11_fall_early":    (clear, 0),
            "d12_fall_early":    (t_eval + clear, 0),
        })
    else:
        intended.update({
            "d11_rise":    (t_eval + t_detect, overhead_done),
            "d11_rise_pc": (t_eval_pc + t_detect, 0),
            "d11_fall":    (t_prech + t_detect_fall, 0),
            "d12_fall":    (t_eval + t_prech + t_detect_fall, 0),
        })

    # EVALB = NAND(D(N+2), RESETB) of stage 0, and of stage 11 where D(11)
    # follows its gates, D(13) rising T_EVAL after D(12)
    if style.lookahead:
        nand_rise, nand_fall = cells["nand_a_y"]
        intended.update({
            "left_token_eval":  (nand_fall + t_eval_pc, overhead_rail),
            "left_spacer_eval": (nand_rise + t_prech, overhead_rail),
        })
        if not style.early:
            intended["d11_rise_eval"] = (t_eval + nand_fall + t_eval_pc + t_detect, 0)

    found = {}
    for name, (total, overhead) in intended.items():
        own = round(total * scale - overhead)
        if own < 1:
            raise FifoError(f"{corner}: end delay {name} of {total * scale} ps is shorter than the bridges' "
                            f"{overhead} ps")
        found[name] = own
    return found, rail_ramp, done_ramp


def expected_cycles(path=None):
    """{style: {corner: ps}} of the committed expected cycles."""
    path = path or ROOT / CYCLES
    table = read_table(path, "expected cycles")
    for name, corners in table.items():
        style_of(name)
        if not isinstance(corners, dict) or not corners:
            raise FifoError(f"expected cycles {path}: {name} is not a table of corners")
        for corner, value in corners.items():
            positive(value, f"expected cycles {path}: {name}.{corner}")
    return table


def run_times(style, corner, delays, cycles):
    """(RESET release, stop) of a token run in ps, by count of stage delays and cycles."""
    style = style_of(style)
    try:
        cycle = cycles[style.name][corner]
    except KeyError:
        raise FifoError(f"no expected cycle of {style.title} at {corner}") from None
    stage_delay = delays["t_eval_ps"] + delays["t_detect_rise_ps"]
    release = RESET_STAGES * stage_delay
    fill = STAGES * stage_delay
    stop = release + RESET_RAMP_PS + fill + TOKENS * CYCLE_MARGIN * cycle
    return release, stop


def first_token(path):
    """Value of the token file's first token."""
    try:
        lines = (ROOT / path).read_text().splitlines()
    except OSError as error:
        raise FifoError(f"token file {path}: {error}") from None
    values = [line.strip() for line in lines if line.strip() and not line.startswith("//")]
    if not values or not re.fullmatch(r"[0-9a-f]", values[0]):
        raise FifoError(f"token file {path} does not start with a hex digit")
    return int(values[0], 16)


def environment_measures(token, style="ps0"):
    """Measures of the environment's delays around the first token."""
    half = "'vdd / 2'"
    left = block_net(style, rail(0, 0, token & 1))
    right = [block_net(style, rail(STAGES, bit, (token >> bit) & 1)) for bit in range(BITS)]
    d1, d11, d12 = (block_net(style, done(number)) for number in (1, STAGES + 1, STAGES + 2))
    lines = ["* Environment's delays around token 0, each 50 % to 50 %"]

    # Left end, bit 0: D(1) falls first at release, then rises once stage 1
    # holds token 0
    lines += [f".meas tran t_d1_fall   when v({d1})={half} fall=1",
              f".meas tran t_d1_rise   when v({d1})={half} rise=1",
              f".meas tran t_left      when v({left})={half} rise=1",
              f".meas tran t_spacer    when v({left})={half} fall=1",
              ".meas tran env_left_token_ps  param='(t_left - t_d1_fall) * 1e12'",
              ".meas tran env_left_spacer_ps param='(t_spacer - t_d1_rise) * 1e12'"]

    # Right end: token 0's last rail, then D(11) and D(12) after release
    for bit, net in enumerate(right):
        lines.append(f".meas tran t_right_{bit}  when v({net})={half} rise=1")
    last = "t_right_0"
    for bit in range(1, BITS):
        last = f"max({last}, t_right_{bit})"
    # D(11) and D(12) fall first at release, so token 0 makes their first
    # rise and second fall
    lines += [f".meas tran t_word      param='{last}'",
              f".meas tran t_d11_rise  when v({d11})={half} rise=1",
              f".meas tran t_d12_rise  when v({d12})={half} rise=1",
              f".meas tran t_d11_fall  when v({d11})={half} fall=2",
              f".meas tran t_d12_fall  when v({d12})={half} fall=2",
              ".meas tran env_d11_rise_ps param='(t_d11_rise - t_word) * 1e12'",
              ".meas tran env_d12_rise_ps param='(t_d12_rise - t_d11_rise) * 1e12'",
              ".meas tran env_d11_fall_ps param='(t_d11_fall - t_d12_rise) * 1e12'",
              ".meas tran env_d12_fall_ps param='(t_d12_fall - t_d12_rise) * 1e12'",
              ""]

    # Cycle from the waveform, D(11) rising for the first and last token
    lines += ["* Cycle from D(11), a second path beside the environment's log",
              f".meas tran t_d11_last  when v({d11})={half} rise={TOKENS}",
              f".meas tran wave_cycle_ns param='(t_d11_last - t_d11_rise) / {TOKENS - 1} * 1e9'",
              ""]
    return lines


def optional_measures(token):
    """Names of the measures that a stalled run leaves without a value."""
    names = []
    for line in environment_measures(token):
        found = re.match(r"\.meas tran (\w+)", line)
        if found:
            names.append(found[1])
    return names


def block_parasitics(corners=None):
    """{corner: parasitics} of the routed block's nets from its SPEF."""
    found = {}
    for corner in corners or [name for name, _ in CORNER_SUPPLIES]:
        path = ROOT / PARASITICS.format(corner=corner)
        try:
            found[corner] = spef.read(path)
        except (OSError, spef.SpefError) as error:
            raise FifoError(f"parasitics of {BLOCK} at {corner}: {error}") from None
    return found


def wired(parts, parasitics):
    """(instance lines, {corner: wire lines}, {pin or port: node}) of a FIFO with the routed block's nets."""
    nets = list(dict.fromkeys(name for part in parts for _, name in part.pins))
    corners, nodes = {}, None
    for corner, _ in CORNER_SUPPLIES:
        if corner not in parasitics:
            raise FifoError(f"no parasitics of {BLOCK} at {corner}")
        try:
            corners[corner], found = spef.wire_lines(parasitics[corner], nets, corner)
        except spef.SpefError as error:
            raise FifoError(f"wires of {BLOCK} at {corner}: {error}") from None
        # One set of instance lines serves every corner, so every corner's
        # pins must land on the same nodes
        if nodes is not None and found != nodes:
            raise FifoError(f"the pins of {BLOCK} land on other nodes at {corner}")
        nodes = found
    instances = []
    for part in parts:
        pins = " ".join(nodes.get((part.name, pin), name) for pin, name in part.pins)
        instances.append(f"x{part.name} {pins} vdd 0 {part.cell}")
    return instances, corners, nodes


def end_loads(style):
    """Pins of stages 0, 11 and 12 on the nets that the environment drives or senses."""
    style = style_of(style)
    net = lambda name: block_net(style, name)
    d1, d2, d12 = net(done(1)), net(done(2)), net(done(STAGES + 2))
    lines = ["* Pins of the environment's stages on the nets that it drives or senses",
             "xend_high end_high vdd 0 zolp_tiehi",
             "xend_low end_low vdd 0 zolp_tielo"]

    # Stage 0, its EVALB from D(2) in the lookahead styles
    evalb = []
    if style.lookahead:
        lines.append(f"xstage0_nand {d2} end_high stage0_evalb vdd 0 zolp_nand2_1")
        evalb = ["stage0_evalb"]
    for bit in range(BITS):
        pins = ["end_low", "end_high", "end_low", "end_low", d1] + evalb + [f"stage0_{bit}_0", f"stage0_{bit}_1"]
        lines.append(f"xstage0_{bit} {' '.join(pins)} vdd 0 {style.gate}")
    if style.early:
        lines.append(f"xstage0_root end_low end_low {d1} end_low stage0_done vdd 0 zolp_ac2_1")

    # Stage 11, evaluating through PC alone
    for bit in range(BITS):
        pins = ["end_low", "end_high", net(rail(STAGES, bit, 0)), net(rail(STAGES, bit, 1)), d12]
        pins += ["end_high"] * style.lookahead + [f"stage11_{bit}_0", f"stage11_{bit}_1"]
        lines.append(f"xstage11_{bit} {' '.join(pins)} vdd 0 {style.gate}")

    # Stage 11's early detector on stage 10's rails and D(12)
    if style.early:
        for bit in range(BITS):
            lines.append(f"xstage11_or{bit} {net(rail(STAGES, bit, 0))} {net(rail(STAGES, bit, 1))} "
                         f"stage11_any_{bit} vdd 0 zolp_or2_1")
        lines.append(f"xstage11_root end_low end_low {d12} end_low stage11_done vdd 0 zolp_ac2_1")
    return lines


def deck(style, tokens=None, delays=None, cycles=None, scale=1.0, parasitics=None, wires=True, cells=None):
    """ngspice token deck of a FIFO at both locked corners, end delays times scale.

    The FIFO carries the routed block's wires from parasitics, or from the
    block's SPEF when none are given, unless wires is False. cells gives the
    control cells' delays at each corner, from the committed Liberty when
    none are given."""
    style = style_of(style)
    if cells is None and (style.early or style.lookahead):
        cells = {corner: cell_delays(ROOT / path) for corner, path in LIBERTY.items()}
    delays = delays or end_delays()
    cycles = cycles or expected_cycles()
    tokens = tokens or TOKEN_FILE
    parts = block_fifo(style)
    if wires:
        instances, corner_wires, nodes = wired(parts, parasitics or block_parasitics())
    else:
        instances = [f"x{part.name} {' '.join(name for _, name in part.pins)} vdd 0 {part.cell}" for part in parts]
        corner_wires, nodes = {}, {}
    net = lambda name: block_net(style, name)
    lines = [f"* {style.name} token deck, generated by python3 -m zolp.fifo, do not edit",
             f".title fifo_{style.name} {style.title} FIFO, {BITS} bits by {STAGES} stages, {TOKENS} tokens",
             ""]
    if scale != 1.0:
        lines += [f"* Every end delay times {scale:g}, a study run outside CI", ""]
    if not wires:
        lines += ["* No wires between the cells, a study run outside CI", ""]
    lines += [f"* The reference's cycle, {EXPRESSIONS[style.name]}, from the end delays: "
              + ", ".join(f"{expected_cycle_ps(style, delays[corner]):.0f} ps at {corner}"
                          for corner, _ in CORNER_SUPPLIES if corner in delays), ""]

    # Corners, told apart by the locked supply. ngspice reads every .param
    # whatever branch of .if holds it, so the figures are chosen by VDD in
    # each expression, and any other VDD gives a negative stop time and an
    # undefined environment model, so the run fails.
    figures, models = {}, []
    keyword = ".if"
    for corner, vdd in CORNER_SUPPLIES:
        if corner not in delays:
            raise FifoError(f"end delays have no corner {corner}")
        values = delays[corner]
        own, rail_ramp, done_ramp = environment_arguments(style, corner, values, scale,
                                                          cells=cells[corner] if cells else None)
        release, stop = run_times(style, corner, values, cycles)
        for name, value in (("release", release), ("stop", stop), ("rail_ramp", rail_ramp),
                            ("done_ramp", done_ramp)):
            figures.setdefault(name, []).append((vdd, value))

        # Write plusargs as +name:value, because ngspice reads =name on a
        # model line as a parameter to substitute
        plusargs = " ".join(f'"+{name}:{value}"' for name, value in own.items())
        models += [f"{keyword} (vdd == {vdd})",
                   f".model environment d_cosim simulation=\"ivlng\" delay={COSIM_DELAY_PS}e-12",
                   f"+ sim_args=[\"{COMPILED_LINK}\" \"+style:{style.name}\" \"+corner:{corner}\"",
                   f"+ \"+tokens:{TOKEN_LINK}\" \"+log:{LOG_NAME}\" {plusargs}]"]
        keyword = ".elseif"
    for name, choices in figures.items():
        expression = "-1"
        for vdd, value in reversed(choices):
            expression = f"vdd == {vdd} ? {value * 1e-12:.4g} : {expression}"
        lines.append(f".param {name:9s} = {{{expression}}}")
    lines += models + [".endif", ""]

    # Supply and RESET
    lines += ["* Supply, RESET high from t = 0",
              "vvdd vdd 0 {vdd}",
              f"vreset RESET 0 pwl(0 {{vdd}} {{release}} {{vdd}} {{release + {RESET_RAMP_PS}p}} 0)",
              ""]

    # Bridges
    left = [net(rail(0, bit, value)) for value in (1, 0) for bit in reversed(range(BITS))]
    right = [net(rail(STAGES, bit, value)) for value in (1, 0) for bit in reversed(range(BITS))]
    ends = [net(done(STAGES + 1)), net(done(STAGES + 2))]
    sensed = ["RESET", net(done(1)), net(done(2))] + right
    digital_in = [f"{name}_digital" for name in sensed]
    digital_rail = [f"{name}_digital" for name in left]
    # Invert D(11) and D(12) digitally before their bridge, so that they read
    # high in the operating point, which d_cosim solves with every output at
    # 0. A bridge with its levels swapped crossed half VDD 150 ps early.
    digital_low = [f"{name}_low" for name in ends]
    digital_done = [f"{name}_digital" for name in ends]
    lines += ["* Environment: stage 0 on the left, stages 11 and 12 on the right",
              ".model sense  adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2}",
              f"+ rise_delay = {BRIDGE_PS}e-12 fall_delay = {BRIDGE_PS}e-12)",
              ".model rails  dac_bridge(out_low = 0 out_high = {vdd} t_rise = {rail_ramp} t_fall = {rail_ramp})",
              ".model dones  dac_bridge(out_low = 0 out_high = {vdd} t_rise = {done_ramp} t_fall = {done_ramp})",
              f".model invert d_inverter(rise_delay = {BRIDGE_PS}e-12 fall_delay = {BRIDGE_PS}e-12)",
              f"asense [{' '.join(sensed)}] [{' '.join(digital_in)}] sense",
              f"aenvironment [{' '.join(digital_in)}] [{' '.join(digital_rail + digital_low)}] environment",
              f"arails [{' '.join(digital_rail)}] [{' '.join(left)}] rails"]
    lines += [f"ainvert_{low} {low} {high} invert" for low, high in zip(digital_low, digital_done)]
    lines += [f"adones [{' '.join(digital_done)}] [{' '.join(ends)}] dones", ""]

    lines += end_loads(style) + [""]

    # FIFO
    lines.append(f"* {style.title} FIFO as placed in {BLOCK}, with its output buffers")
    lines += instances + [""]

    # Wires of the routed block, each corner's own extraction
    if corner_wires:
        keyword = ".if"
        for corner, vdd in CORNER_SUPPLIES:
            lines += [f"{keyword} (vdd == {vdd})", f"* Wires of {BLOCK} at {corner}"] + corner_wires[corner]
            keyword = ".elseif"
        lines += [".endif", ""]

    # Highest output rail before release, finding R1
    lines.append("* Highest output rail of stage 10 before release")
    names = []
    for bit in range(BITS):
        for value in RAILS:
            name = f"before_{bit}_{value}"
            names.append(name)
            lines.append(f".meas tran {name} max v({net(rail(STAGES, bit, value))}) from=0 to={{release}}")
    highest = names[0]
    for name in names[1:]:
        highest = f"max({highest}, {name})"
    lines += [f".meas tran rail_before_release_over_vdd param='{highest} / vdd'", ""]

    # Environment's effective delays around token 0, 50 % to 50 %
    lines += environment_measures(first_token(tokens), style)

    # Spoil the start: both rails of every bit of stages 1 to 9 high in the
    # operating point. Without it the operating point alone was clean, and a
    # FIFO whose RESET never rose carried its tokens unharmed.
    lines.append("* Spoiled start, every rail of stages 1 to 9 high until RESET clears it")
    spoiled = [net(rail(number, bit, value)) for number in range(1, STAGES) for bit in range(BITS)
               for value in RAILS]
    for start in range(0, len(spoiled), 6):
        lines.append(".ic " + " ".join(f"v({name})={{vdd}}" for name in spoiled[start:start + 6]))
    lines.append("")

    # Run. Give every node 1 Tohm to ground, 3.3 pA at VDD against keepers of
    # microamps, so that a gate left floating by a layout fault still has an
    # operating point; without it the foot fault ended the run in an error.
    lines += ["* Run, one thread, KLU",
              ".options klu rshunt=1e12",
              f".tran {STEP_LIMIT_PS}p {{stop}}", ""]

    # Link the environment and its tokens into the run folder before the
    # analysis starts d_cosim. ngspice lowercases every path on a model line,
    # so one under a $ROOT with capitals is not found. Stop at once without
    # the compiled environment, which ngspice would leave out of the whole
    # run with a warning.
    lines += ["* Environment and tokens linked into the run folder, as paths on a model line lose their capitals"]
    control = [f'shell ln -sf "$ROOT/{COMPILED}" {COMPILED_LINK}',
               f'shell ln -sf "$ROOT/{tokens}" {TOKEN_LINK}',
               f"shell test -r {COMPILED_LINK}",
               "if $shellstatus > 0",
               f"echo zolp.fifo: no compiled environment at {COMPILED}",
               "quit 1",
               "end"]
    if style.lookahead:
        lines.append("* Waveforms of every twin's PC, EVALB and dynamic nodes, for the margins")
        control += margin_probes(style, parts, nodes)
    lines += [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


MARGIN_WAVES = "fifo_margins.txt"

# Styles whose token decks the command writes
DECKS = ("ps0", "lp31")


def margin_probes(style, parts, nodes):
    """Control lines that write the twins' controls and dynamic nodes for the margins."""
    names, lets = ["supply"], ["let supply = v(vdd)"]
    gates = {part.name: part for part in parts if part.cell == "zolp_dand2la_1"}
    for number in range(1, STAGES + 1):
        for bit in range(BITS):
            part = gates[f"{style.name}_gate{number}_{bit}"]
            for pin in ("PC", "EVALB"):
                name = f"{pin.lower()}_{number}_{bit}"
                names.append(name)
                lets.append(f"let {name} = v({nodes.get((part.name, pin), part.net(pin))})")
            for node in ("x0", "x1"):
                name = f"{node}_{number}_{bit}"
                names.append(name)
                lets.append(f"let {name} = v(x{part.name}.{node})")
    # Quit after writing. Batch mode would otherwise run the analysis a
    # second time, where d_cosim can no longer start the environment.
    return (["set wr_singlescale", "set wr_vecnames", "run"]
            + lets + [f"wrdata {MARGIN_WAVES} {' '.join(names)}", "quit"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="zolp.fifo", description="FIFO netlists and token decks")
    parser.add_argument("--out", default="build/fifo", help="folder of the written files")
    parser.add_argument("--style", action="append", help="style, every style when not given")
    parser.add_argument("--end-scale", type=float, default=1.0,
                        help="end delays times this factor, for the study's environment run outside CI")
    parser.add_argument("--netlists", action="store_true", help="write the structural Verilog alone")
    parser.add_argument("--no-wires", dest="wires", action="store_false",
                        help="leave the routed block's wires out of the decks, for a study run outside CI")
    parser.add_argument("--end-delays", action="store_true",
                        help=f"measure the end delays with signoff sim and rewrite {END_DELAYS}")
    args = parser.parse_args(argv)
    names = args.style or list(STYLES)
    try:
        if args.end_delays:
            write_end_delays(ROOT / END_DELAYS)
            print(END_DELAYS)
            return 0
        styles = [style_of(name) for name in names]
        parasitics = None
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{BLOCK}.v").write_text(block_verilog())
        print(f"{BLOCK}.v  {len(block())} instances")
        for style in styles:
            (out / f"{module_name(style)}.v").write_text(verilog(style))
            print(f"{module_name(style)}.v  {len(fifo(style))} instances")
            if style.name in DECKS and not args.netlists:
                if args.wires and parasitics is None:
                    parasitics = block_parasitics()
                (out / f"fifo_{style.name}.sp").write_text(deck(style, scale=args.end_scale, parasitics=parasitics,
                                                                wires=args.wires))
                print(f"fifo_{style.name}.sp")
    except FifoError as error:
        print(f"zolp.fifo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
