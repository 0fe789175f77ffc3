# ------------------------------------------------------------------------------
# decks.py  Token decks of the FIFOs with the routed block's wires
# ------------------------------------------------------------------------------

import re

from zolp import spef
from zolp.fifo.environment import (BRIDGE_PS, COSIM_DELAY_PS, EXPRESSIONS, RESET_RAMP_PS, STEP_LIMIT_PS, TOKENS,
                                   cell_delays, end_delays, environment_arguments, expected_cycle_ps,
                                   expected_cycles, run_times)
from zolp.fifo.netlist import BLOCK, block_fifo, block_net
from zolp.fifo.stages import BITS, ENABLE_DELAY, RAILS, ROOT, STAGES, FifoError, done, rail, style_of

# Files of the token bench
TOKEN_FILE   = "tests/cases/fifo_tokens.hex"
PARASITICS   = "build/block/zolp_fifos.{corner}.spef"
LIBERTY      = {"tt": "lib/zolp_tt_3p30V_27C.lib", "ss": "lib/zolp_ss_3p00V_125C.lib"}
ENVIRONMENT  = "benches/fifo_env.v"
COMPILED     = "build/fifo/fifo_env.vvp"
LOG_NAME     = "fifo_env.txt"
MARGIN_WAVES = "fifo_margins.txt"

# Links in the run folder to the compiled environment and its tokens
COMPILED_LINK = "fifo_env.vvp"
TOKEN_LINK    = "fifo_tokens.hex"

# Locked corners and their supplies
CORNER_SUPPLIES = (("tt", 3.3), ("ss", 3.0))

# Styles whose token decks the command writes
DECKS = ("ps0", "lp31")


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Wires of the routed block
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Token deck
# ------------------------------------------------------------------------------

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
        lines += [f"xstage0_delay {d2} stage0_late vdd 0 {ENABLE_DELAY}",
                  f"xstage0_nand stage0_late {d2} end_high stage0_evalb vdd 0 zolp_nand3_1"]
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
        lines.append("* Waveforms of every twin and of the rails at its detector, for the margins")
        control += margin_probes(style, parts, nodes)
    lines += [".control"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def margin_probes(style, parts, nodes):
    """Control lines that write the twins' controls and dynamic nodes, and the rails at the detectors."""
    names, lets = ["supply"], ["let supply = v(vdd)"]
    gates   = {part.name: part for part in parts if part.cell == "zolp_dand2la_1"}
    readers = {part.net("A"): part for part in parts if part.cell == "zolp_or2_1"}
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

            # Output rails at the OR2 of the detector that reads them
            detector = readers.get(part.net("Z0"))
            if detector is None or detector.net("B") != part.net("Z1"):
                raise FifoError(f"no OR2 of {style.name} reads the rails of stage {number} bit {bit}")
            for pin, wave in (("A", "z0"), ("B", "z1")):
                name = f"{wave}_{number}_{bit}"
                names.append(name)
                lets.append(f"let {name} = v({nodes.get((detector.name, pin), detector.net(pin))})")

    # Quit after writing. Batch mode would otherwise run the analysis a
    # second time, where d_cosim can no longer start the environment.
    return (["set wr_singlescale", "set wr_vecnames", "run"]
            + lets + [f"wrdata {MARGIN_WAVES} {' '.join(names)}", "quit"])
