# ------------------------------------------------------------------------------
# datasheet.py  One-page cell datasheets from Liberty and LEF
# ------------------------------------------------------------------------------

import argparse
import pathlib

from zolp import lef, liberty, template, verilog
from zolp.characterise import deck

CORNERS = {"tt": "lib/zolp_tt_3p30V_27C.lib", "ss": "lib/zolp_ss_3p00V_125C.lib"}
EDGES   = {"rise": "rising", "fall": "falling"}

# Function, and the special cases a user must know, per cell
CELLS = {
    "zolp_tap": ("well and substrate tap",
                 "zolp_tap ties the substrate to VSS through a P+ tie under the VSS rail and the NWell to VDD "
                 "through an N+ tie under the VDD rail. The library's logic cells are tapless.",
                 "Place one in every row at least every 36 um and one at each row end, so that no Activ lies "
                 "more than 20 um from a tie (LU.a, LU.b)."),
    "zolp_tiehi": ("tie high",
                   "zolp_tiehi drives HI to VDD through a PMOS whose gate a diode-connected NMOS holds at VSS, "
                   "so no gate is tied straight to a rail.",
                   "The operating point is unique at power-up, since the diode has no feedback path."),
    "zolp_tielo": ("tie low",
                   "zolp_tielo drives LO to VSS through an NMOS whose gate a diode-connected PMOS holds at VDD, "
                   "so no gate is tied straight to a rail.",
                   "The operating point is unique at power-up, since the diode has no feedback path."),
    "zolp_inv_1": ("inverter, drive 1",
                   "zolp_inv_1 is a static inverter, Y = !A, with an NMOS of 1.00/0.45 um and a PMOS of "
                   "1.50/0.40 um.",
                   ""),
    "zolp_buf_2": ("buffer, drive 2",
                   "zolp_buf_2 is a static buffer, Y = A, made of a small inverter into a two-finger inverter. "
                   "It drives the block's output ports.",
                   ""),
}
CELLS["zolp_dand2_1"] = (
    "PS0 dual-rail domino AND2 stage",
    "zolp_dand2_1 is one stage of Williams' PS0 pipeline, a dual-rail domino AND2. Operands A and B are 1-of-2 "
    "coded, with 00 as the spacer. PC high precharges both dynamic nodes, and both outputs fall. With PC low the "
    "gate evaluates: Z1 rises when A1 and B1 are high, through a series stack, and Z0 rises when A0 or B0 is "
    "high, through a parallel pair. Both rails share one evaluation foot, and the cell makes its own phi = NOT PC.",
    "An evaluated rail stays high after its inputs return to the spacer while PC is still low, held by a full "
    "keeper (0.30/0.60 um) from Z back to the dynamic node. The Liberty files describe this with a statetable: Z1 "
    "is set while !PC & A1 & B1, cleared while PC is high and held otherwise, and Z0 likewise with A0 | B0. Plain "
    "functions would drop Z a phase early. The timing arcs are the same in both forms. While PC is low an input "
    "may rise once and return to the spacer, and A0 with A1, or B0 with B1, must never be high together. The row "
    "keeper_hold of ``signoff run`` requires Z1 above 90 % of VDD for 1 us after B1 returns to the spacer, at both "
    "corners.")
CELLS["zolp_dand2la_1"] = (
    "lookahead dual-rail domino AND2 stage",
    "zolp_dand2la_1 is the stage gate of Singh and Nowick's LP3/1 and LP2/1 pipelines. It is zolp_dand2_1 with its "
    "control inverter replaced by a NAND2, phi = NAND(PC, EVALB). It precharges only while PC and EVALB are both "
    "high, and evaluates as soon as either falls. EVALB is the inverted done of stage N+2, so the stage evaluates "
    "early, before PC falls. Its operands, rails, keepers and outputs are those of zolp_dand2_1.",
    "The NAND2 takes two sites more than the inverter of zolp_dand2_1. EVALB sits next to PHI in the NAND's NMOS "
    "stack, so that EVALB falling cuts the stack's inner node off and the early path never charges it. The bench "
    "twin_early (extracted netlist, A1 and B1 high, 200 ps control ramps, 10 fF loads) "
    "measures the delay to Z1 rising from EVALB falling with PC high against that from PC falling with EVALB high: "
    "304.7 against 316.2 ps at tt, and 445.9 against 462.2 ps at ss. The row twin_early_not_slower keeps the ratio "
    "at most 1. The statetable holds each rail as in zolp_dand2_1, with PC & EVALB in place of PC.")
CELLS["zolp_or2_1"] = (
    "OR2, drive 1",
    "zolp_or2_1 is a static OR2, Y = A | B, made of a NOR2 into an inverter. The NOR2 has NMOS of 0.60/0.45 um in "
    "parallel and PMOS of 1.50/0.40 um in series, and the inverter an NMOS of 1.00/0.45 um and a PMOS of 1.50/0.40 um. "
    "In the pipelines one joins the two rails of each dual-rail bit into its completion signal, and one per stage "
    "makes PC(N) = D(N+1) OR RESET.",
    "")
CELLS["zolp_c2_1"] = (
    "Muller C-element",
    "zolp_c2_1 is a static Muller C-element. Q rises when A and B are both high, falls when both are low, and holds "
    "its value while they differ. The state node X = NOT Q is pulled down by A and B in series (NMOS 1.00/0.45 um) "
    "and up by A and B in series (PMOS 1.50/0.40 um), and an inverter drives Q from it. In the pipelines a tree of "
    "three joins the completion signals of a stage's four bits into its done signal.",
    "While A and B differ, neither stack conducts and a weak keeper (0.30/0.60 um) from Q back to X holds the state. "
    "The Liberty files describe this with a statetable on the node IQ. Q is set while A & B, cleared while !A & !B "
    "and held otherwise. Plain functions would lose the held value. A to Q rising is timed with B high, and A to Q "
    "falling with B low, and B likewise. At power-up with A and B at 0 the PMOS stack conducts, so Q settles at 0. "
    "The bench celement_startup (extracted netlist, VDD ramped from 0 V in 10 ns and in "
    "100 us, A and B at 0, 10 fF load) reads Q at most 1.4 nV at tt and 72 nV at ss 1 us after the ramp, and the row "
    "c2_startup_q keeps Q at most 0.1 VDD at both corners. With A and B apart at power-up the state is not defined, "
    "so both inputs must be held at 0 from t = 0, as RESET does in the pipelines.")
CELLS["zolp_c2_2"] = (
    "Muller C-element, two-finger PMOS stack",
    "zolp_c2_2 is zolp_c2_1 with each PMOS of its state node's pull-up in two fingers. Its pins, pin order and "
    "function are those of zolp_c2_1. Q rises when A and B are both high, falls when both are low, and holds its "
    "value while they differ. The state node X = NOT Q is pulled down by A and B in series (NMOS 1.00/0.45 um) and "
    "up by two series pairs of A and B in parallel (PMOS 1.50/0.40 um each). The keeper and the output inverter "
    "are those of zolp_c2_1. In the LP3/1 pipeline, and later in LP2/1, two of them are the first level of each "
    "stage's completion detector.",
    "Each cell of a detector shortens a low pulse at its inputs by its falling delay less its rising delay. In the "
    "LP3/1 pipeline that loss repeats every two stages, until the short spacer between two words no longer reaches "
    "the detector (zolp architecture, section 4.7). The doubled pull-up raises X sooner against the keeper, so Q "
    "falls sooner than in zolp_c2_1. With fast input edges its falling delay is then shorter than its rising one, "
    "the more so the larger its load, and the cell lengthens a low pulse rather than shortening it. With slow input "
    "edges the falling delay is still the longer, as the Liberty tables show. In the schematic trials of that "
    "section the detector's shrink turned negative once its root was doubled in the same way as its first level. "
    "The larger drain on X makes Q rise later than in zolp_c2_1, and each input drives a second PMOS gate, so it "
    "loads the cell before it more. The two pairs share X and VDD, and each keeps its own inner node, as the "
    "schematic lists them. The statetable, the arc conditions and the state at power-up are those of zolp_c2_1, so "
    "both inputs must be held at 0 from t = 0, as RESET does in the pipelines. The bench celement_startup does not "
    "cover this cell.")
CELLS["zolp_ac2_1"] = (
    "asymmetric C-element with set",
    "zolp_ac2_1 is a static asymmetric C-element with a set input. Q = S | state. The state is set when A and B are "
    "both high while PC and S are low, cleared while PC or S is high, and held otherwise. The state node X = NOT "
    "state is pulled down by A, B and ENABLE in series (NMOS 1.00/0.45 um) and up by one PMOS (1.50/0.40 um) on "
    "ENABLE, and Q = NAND(X, NOT S) drives the output. ENABLE = NOR(PC, PCD, S), where PCD is PC through two small "
    "inverters. PC rising therefore clears the state at once, while the set path opens only a fixed delay after PC "
    "falls. In the LP2/2 and LP2/1 pipelines it makes a stage's early done signal from two zolp_c2_1, with PC on "
    "the stage's PC(N) = D(N+1) and S on RESET.",
    "The delay after PC falls keeps the stage from setting again on the old word while its input C-elements are "
    "still clearing it. It is in the PC to Q rising arc, which is timed with A and B high. Between PC falling and "
    "PCD falling no transistor drives ENABLE, which holds its low level for that time. While S is high Q is high "
    "and the state is cleared, and when S falls Q follows the cleared state to 0 whatever PC does, as the reset "
    "release of a pipeline needs. A weak keeper (0.30/0.60 um) holds X through its own inverter XB = NOT X, never "
    "from Q, which S forces high. Fed from Q, the keeper flipped the cleared state when S fell with PC low. The "
    "Liberty files describe the cell with a statetable on the node IQ over PC, S, A and B and the state function "
    "S | IQ. A or B falling never moves Q, so the arcs are A and B to Q rising, each with the other input high and "
    "PC and S low, PC to Q in both directions, and S to Q in both directions. At power-up with PC high the state "
    "clears, so Q settles at S. The bench celement_startup (extracted netlist, VDD ramped from 0 V in 10 ns and in "
    "100 us, A, B and S at 0, PC on VDD, 10 fF load) reads Q at most 2.8 nV at tt and 283 nV at ss 1 us after the "
    "ramp, and the row ac2_startup_q keeps Q at most 0.1 VDD at both corners. In one LP2/2 stage of extracted cells "
    "(bench input_reset) the set path opens 394 ps at tt and 612 ps at ss after PC(N) falls, 467 and 754 ps after "
    "the old word has cleared. The Verilog model opens its set path after the same 394 ps (typical) and 612 ps "
    "(maximum), so that a gate-level run never sets on an old word either.")
CELLS["zolp_c2s_1"] = (
    "Muller C-element with set",
    "zolp_c2s_1 is a static Muller C-element with a set input. Q = S | state. With S low the state follows A and B "
    "when they agree and holds while they differ, and S high clears it. The state node X = NOT state is pulled down "
    "by A, B and SB = NOT S in series (NMOS 1.00/0.45 um), and up by A and B in series or by SB alone (PMOS "
    "1.50/0.40 um), and Q = NAND(X, SB) drives the output. In the PS0 and LP3/1 pipelines it is the root of a "
    "stage's completion detector, over two zolp_c2_1, with S on RESET, so that RESET holds the stage's done high.",
    "While S is high Q is high and the state is cleared, and when S falls Q follows the cleared state to 0 whatever "
    "A and B do, unless both are high, when the state sets again. A weak keeper (0.30/0.60 um) holds X through its "
    "own inverter XB = NOT X, never from Q, which S forces high. The Liberty files describe the cell with a "
    "statetable on the node IQ over S, A and B and the state function S | IQ. At power-up with A and B at 0 the PMOS "
    "pair clears the state, so Q settles at S. The bench celement_startup holds Q at most 0.1 VDD with A, B and S "
    "at 0, in the row c2s_startup_q.")
CELLS["zolp_c2s_2"] = (
    "Muller C-element with set, two PMOS stacks",
    "zolp_c2s_2 is zolp_c2s_1 with the series PMOS of its state node doubled. It has the same pins, pin order and "
    "function, Q = S | state, and the same NMOS stacks, keeper and output NAND. The state node X = NOT state is "
    "pulled down by A, B and SB = NOT S in series (NMOS 1.00/0.45 um), and up by SB alone or by A and B in series "
    "in either of two equal stacks (PMOS 1.50/0.40 um), where zolp_c2s_1 has one stack. In the LP3/1 pipeline it "
    "is the root of each stage's completion detector, with S on RESET, so that RESET holds the stage's done high.",
    "A detector shortens a low pulse at its inputs by its falling delay less its rising delay. In LP3/1 the spacer "
    "that a stage's detector must catch changes by that difference every two stages toward the input, so with "
    "zolp_c2s_1 and zolp_c2_1, which fall slower than they rise, the spacer vanishes within a few stages. The "
    "second stack pulls X up about twice as hard, so the falling delay of zolp_c2s_2 is shorter than its rising "
    "one, and a detector of such C-elements lengthens a low pulse rather than shortening it. Its rising delay is a "
    "little longer than that of zolp_c2s_1, since X also carries the second stack's drains, and A and B each drive "
    "two PMOS gates. The set input, the keeper on its own inverter XB = NOT X and the statetable on the node IQ "
    "are those of zolp_c2s_1. At power-up with A and B at 0 both PMOS stacks clear the state, so Q settles at S. "
    "The row c2s_startup_q covers zolp_c2s_1 alone.")
CELLS["zolp_nand2_1"] = (
    "NAND2, drive 1",
    "zolp_nand2_1 is a static NAND2, Y = !(A & B), with NMOS of 1.00/0.45 um in series and PMOS of 1.50/0.40 um in "
    "parallel. In the LP3/1 and LP2/1 pipelines it makes each stage's EVALB = NAND(D(N+2), RESETB), so that RESET "
    "holds every lookahead gate in precharge.",
    "")
CELLS["zolp_nand3_1"] = (
    "NAND3, drive 1",
    "zolp_nand3_1 is a static NAND3, Y = !(A & B & C), with NMOS of 1.00/0.45 um in series and PMOS of 1.50/0.40 um "
    "in parallel. In the LP3/1 and LP2/1 pipelines it makes each stage's EVALB = NAND(D(N+2) through zolp_dly4_1, "
    "D(N+2), RESETB), with A on the delayed copy, B on D(N+2) and C on RESETB. EVALB then falls only once the delayed "
    "copy has risen, but rises as soon as D(N+2) falls, and RESET holds every lookahead gate in precharge.",
    "A drives the NMOS next to Y and C the one next to VSS, so the delayed copy, which arrives last, discharges Y "
    "alone.")
CELLS["zolp_dly4_1"] = (
    "enable delay, four inverters",
    "zolp_dly4_1 is a static delay cell, Y = A, made of four inverters in a chain. The first three have an NMOS of "
    "0.30/0.45 um and a PMOS of 0.30/0.40 um and set the delay, and the last has zolp_inv_1's sizes, so that the "
    "cell drives a drive-1 load. It is the enable delay of the LP3/1 and LP2/1 stages. There it takes D(N+2) into "
    "input A of zolp_nand3_1, so that each stage's EVALB falls only once the delayed copy has risen, but rises as "
    "soon as D(N+2) falls. It is also the seed of the matched-delay cell of the next release.",
    "Its delay adds to the cycle of the LP3/1 and LP2/1 pipelines.")

# Runs that made the bench figures of the special cases
RUNS = {
    "zolp_dand2la_1": "The twin_early delays come from ``signoff run signoff/zolp.toml`` of 2026-12-20, figures "
                      "early_ps and late_ps of its run logs build/signoff/zolp/spec/twin_early/tt and ss.",
    "zolp_c2_1":      "The celement_startup levels come from ``signoff run signoff/zolp.toml`` of 2026-12-20, figure "
                      "c2_q_over_vdd times VDD, in its run logs build/signoff/zolp/spec/celement_startup/tt and ss.",
    "zolp_ac2_1":     "The celement_startup levels and the input_reset times come from ``signoff run signoff/zolp.toml`` "
                      "of 2026-12-20, figures ac2_q_over_vdd times VDD, enable_delay_ps and margin_ps, in its run logs "
                      "build/signoff/zolp/spec/celement_startup and input_reset, tt and ss.",
}

for count in (1, 2, 4, 8):
    CELLS[f"zolp_fill_{count}"] = (f"filler, {count} site{'s' if count > 1 else ''}",
                                   f"zolp_fill_{count} carries the rails, wells, implant and oxide of the row "
                                   "template across a gap in a row. It holds no device.", "")


def leakage(library, cell):
    """Cell leakage in pW."""
    scale = {"1pw": 1.0, "1nw": 1e3, "1uw": 1e6}.get(library.simple.get("leakage_power_unit", "").lower())
    if scale is None or "cell_leakage_power" not in cell.simple:
        raise liberty.LibertyError(f"{cell.name}: no cell_leakage_power or leakage_power_unit")
    return float(cell.simple["cell_leakage_power"]) * scale


def resolution(library):
    """Leakage resolution of the characterisation in pW, VDD times its current tolerance."""
    if "nom_voltage" not in library.simple:
        raise liberty.LibertyError("the library has no nom_voltage")
    return deck.leakage_floor(float(library.simple["nom_voltage"])) * 1e12


def shown(picowatts, floor):
    """Leakage as printed. The characteriser writes nothing below the floor,
    so a figure under it was not made by this flow."""
    if picowatts < floor * (1 - 1e-4):
        raise liberty.LibertyError(f"leakage {picowatts:g} pW lies below the resolution of {floor:g} pW")
    if picowatts <= floor * (1 + 1e-4):
        return f"at most {floor:.2g}"
    return f"{picowatts:.4g}"


def capacitance(library, pin):
    if "capacitance" not in pin.simple:
        raise liberty.LibertyError(f"input pin {pin.name} has no capacitance")
    return float(pin.simple["capacitance"]) * verilog.capacitance_unit(library) * 1e3


def arcs(library, cell):
    """{(related, pin, edge): (delay ps, slew ps)} at the specify point, the worst over the timing groups."""
    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            if "related_pin" not in timing.simple:
                raise liberty.LibertyError(f"{cell.name}: a timing group of pin {pin.name} has no related_pin")
            related = timing.simple["related_pin"]
            for edge in ("rise", "fall"):
                delays, slews = timing.all(f"cell_{edge}"), timing.all(f"{edge}_transition")
                if not delays and not slews:
                    continue
                if len(delays) != 1 or len(slews) != 1:
                    raise liberty.LibertyError(f"{cell.name}: {related} to {pin.name} {edge} has {len(delays)} delay "
                                               f"and {len(slews)} transition tables, not one of each")
                value = (verilog.point(library, delays[0]) * 1e3, verilog.point(library, slews[0]) * 1e3)
                key = (related, pin.name, edge)
                found[key] = tuple(map(max, found[key], value)) if key in found else value
    return found


def table(title, header, rows):
    """A simple reStructuredText table."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return [title, "", rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def page(cell_name, libraries, description):
    """The rst text of one datasheet."""
    title, function, special = description
    width, height = lef.size(f"lef/{cell_name}.lef")
    heading = f"{cell_name}, {title}"
    sources = ", ".join(CORNERS.values())
    cells = {corner: library.one("cell", cell_name) for corner, library in libraries.items()}
    sections = []

    # Function and pins
    pins = [[pin.name, "supply", "-", "-", "-"] for pin in cells["tt"].all("pg_pin")]
    for pin in cells["tt"].all("pin"):
        direction = pin.simple.get("direction", "")
        row = [pin.name, direction, pin.simple.get("function", "") or ("statetable" if pin.simple.get("internal_node") else "-")]
        if direction == "input":
            row += [f"{capacitance(libraries[corner], cells[corner].one('pin', pin.name)):.2f}" for corner in ("tt", "ss")]
        else:
            row += ["-", "-"]
        pins.append(row)
    sections.append(("Function", [function, ""] + table("The pins are listed in the following table. Capacitances are in fF.",
                                                       ["Pin", "Direction", "Function", "C tt", "C ss"], pins)))

    # Area
    sections.append(("Area", [f"The cell is {width:.2f} x {height:.2f} um, {round(width / template.SITE_WIDTH)} sites of "
                              f"zolp_site, {width * height:.2f} um2.", ""]))

    # Timing at the specify point
    found = {corner: arcs(libraries[corner], cells[corner]) for corner in ("tt", "ss")}
    rows = [[f"{related} to {pin} {EDGES[edge]}", f"{found['tt'][key][0]:.1f}", f"{found['ss'][key][0]:.1f}",
             f"{found['tt'][key][1]:.1f}", f"{found['ss'][key][1]:.1f}"]
            for key in sorted(found["tt"]) for related, pin, edge in [key]]
    if rows:
        sections.append(("Timing", table(
            f"The arcs are listed in the following table, at an input slew of {verilog.SLEW_NS * 1e3:.0f} ps and a load "
            f"of {verilog.LOAD_PF * 1e3:.0f} fF, each at its worst side state. Times are in ps.",
            ["Arc", "Delay tt", "Delay ss", "Slew tt", "Slew ss"], rows)))

    # Leakage
    if "cell_leakage_power" in cells["tt"].simple:
        rows = [[corner, shown(leakage(libraries[corner], cells[corner]), resolution(libraries[corner]))]
                for corner in ("tt", "ss")]
        body = table("The leakage is listed in the following table, the mean over the input states, in pW.",
                     ["Corner", "Leakage"], rows)
        if any(row[1].startswith("at most") for row in rows):
            body += [f"A figure given as at most a value is the resolution of the leakage runs, VDD times a current "
                     f"of {deck.LEAKAGE_ABSTOL * 1e15:g} fA. The cell draws less than the simulator resolves, and "
                     "Liberty carries the resolution as an upper bound.", ""]
        sections.append(("Power", body))

    # Special cases and source
    if special:
        sections.append(("Special cases", [special, ""]))
    source = (f"The pins, timing and power come from {sources}, written by ``make lib`` from the netlists that "
              f"``signoff extract`` gives and committed with this page, and the area from lef/{cell_name}.lef, which "
              "``make`` writes.")
    sections.append(("Source", [" ".join([source, RUNS.get(cell_name, "")]).strip(), ""]))

    lines = [f".. Generated by zolp.datasheet from {sources} and lef/{cell_name}.lef; do not edit.", "",
             "=" * len(heading), heading, "=" * len(heading), ""]
    for number, (name, body) in enumerate(sections, 1):
        title_line = f"{number}. {name}"
        lines += [title_line, "=" * len(title_line), ""] + body
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zolp.datasheet")
    parser.add_argument("--out", default="build/doc/cells")
    args = parser.parse_args(argv)
    libraries = {corner: liberty.read(path) for corner, path in CORNERS.items()}
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell_name, description in CELLS.items():
        (out / f"{cell_name}.rst").write_text(page(cell_name, libraries, description))


if __name__ == "__main__":
    main()
