# ------------------------------------------------------------------------------
# verilog.py  Verilog models with specify delays from Liberty
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

from zolp import liberty

# Table point of each specify delay: a 0.2 ns input slew into 10 fF, the
# typical edge and load of a gate output in the FIFOs
SLEW_NS   = 0.2
LOAD_PF   = 0.010
CORNERS   = ("lib/zolp_tt_3p30V_27C.lib", "lib/zolp_ss_3p00V_125C.lib")
FUNCTIONS = "verilog/function"
SCALES    = {"time_unit": {"ps": 1e-3, "ns": 1.0}, "capacitive_load_unit": {"pf": 1.0, "ff": 1e-3}}


def unit(library, key, default):
    """Multiplier of a Liberty unit attribute to ns or pF."""
    text = library.simple.get(key, default).strip().lower()
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)\s*([a-z]+)", text)
    if not match or match.group(2) not in SCALES.get(key, {}) or float(match.group(1)) <= 0:
        raise liberty.LibertyError(f"cannot read {key} = {text}")
    return float(match.group(1)) * SCALES[key][match.group(2)]


def capacitance_unit(library):
    found = library.complex.get("capacitive_load_unit")
    if not found:
        raise liberty.LibertyError("the library has no capacitive_load_unit")
    if len(found) != 1 or len(found[0]) != 2:
        raise liberty.LibertyError(f"cannot read capacitive_load_unit = {found}")
    value, name = found[0]
    key = "capacitive_load_unit"
    return unit(liberty.Group("", "", {key: f"{value}{name}"}), key, "")


def nearest(values, wanted):
    if not values:
        raise liberty.LibertyError("a table index is empty")
    return min(range(len(values)), key=lambda index: (abs(values[index] - wanted), index))


def point(library, group):
    """Value of a delay table at the specify point, in ns."""
    template = library.one("lu_table_template", group.name)
    first, second, rows = liberty.table(group, template)
    variables = [template.simple.get("variable_1"), template.simple.get("variable_2")]
    time, load = unit(library, "time_unit", "1ns"), capacitance_unit(library)
    wanted = {"input_net_transition": SLEW_NS / time, "total_output_net_capacitance": LOAD_PF / load}
    picks = []
    for variable, index in zip(variables, (first, second)):
        if variable is None:
            picks.append(0)
        elif variable not in wanted:
            raise liberty.LibertyError(f"table {group.name} has variable {variable}")
        else:
            picks.append(nearest(index, wanted[variable]))
    return rows[picks[0]][picks[1]] * time


def delays(library, cell_name):
    """{(related pin, pin): (rise ns, fall ns)} of one cell at one corner."""
    cell = library.one("cell", cell_name)
    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.simple.get("related_pin")
            if not related:
                raise liberty.LibertyError(f"{cell_name}/{pin.name}: a timing group has no related_pin")
            edges = {}
            for edge in ("rise", "fall"):
                tables = timing.all(f"cell_{edge}")
                if tables:
                    edges[edge] = max(point(library, table) for table in tables)
            if not edges:
                raise liberty.LibertyError(f"{cell_name}/{pin.name}: the arc from {related} has no cell_rise or cell_fall")
            key = (related, pin.name)
            old = found.get(key, {})
            for edge, value in edges.items():
                old[edge] = max(value, old.get(edge, value))
            found[key] = old
    return {key: (edges.get("rise", edges.get("fall")), edges.get("fall", edges.get("rise"))) for key, edges in found.items()}


def triplet(typical, slow):
    """min:typ:max with typ from the typical corner."""
    return f"{min(typical, slow):.3f}:{typical:.3f}:{max(typical, slow):.3f}"


def specify(typical, slow):
    """The specify block from both corners' delays."""
    if set(typical) != set(slow):
        raise liberty.LibertyError(f"the corners time different arcs: {sorted(set(typical) ^ set(slow))}")
    if not typical:
        return ""
    lines = ["  specify"]
    for related, pin in sorted(typical):
        rise = triplet(typical[related, pin][0], slow[related, pin][0])
        fall = triplet(typical[related, pin][1], slow[related, pin][1])
        lines.append(f"    ({related} => {pin}) = ({rise}, {fall});")
    return "\n".join(lines + ["  endspecify", ""])


def model(function_text, cell_name, libraries, sources):
    """A cell's model: the hand-written function with the generated specify block."""
    if function_text.count("endmodule") != 1:
        raise liberty.LibertyError(f"{cell_name}: the function model holds {function_text.count('endmodule')} modules")
    block = specify(*(delays(library, cell_name) for library in libraries))
    made = "the specify block is generated" if block else "the cell has no arcs, so no specify block"
    head = f"// Generated by zolp.verilog from {', '.join(sources)}; {made}, the rest is {FUNCTIONS}/{cell_name}.v.\n"
    return head + function_text.replace("endmodule", block + "endmodule")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zolp.verilog")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("--lib", nargs=2, default=list(CORNERS))
    args = parser.parse_args(argv)
    libraries = [liberty.read(path) for path in args.lib]
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for source in sorted(pathlib.Path(FUNCTIONS).glob("*.v")):
        cell_name = source.stem
        known = [any(group.name == cell_name for group in library.all("cell")) for library in libraries]
        if any(known) != all(known):
            sys.exit(f"zolp.verilog: {cell_name} is in one corner's Liberty only")
        text = source.read_text()
        if all(known):
            text = model(text, cell_name, libraries, [str(source)] + args.lib)
        else:
            text = f"// Generated by zolp.verilog from {source}; the cell has no Liberty, so no specify block.\n" + text
        (out / f"{cell_name}.v").write_text(text)


if __name__ == "__main__":
    main()
