# ------------------------------------------------------------------------------
# conftest.py  Shared fixtures of the zolp unit tests
# ------------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from zolp import fifo, layers, liberty
from zolp.canvas import Canvas

DBU     = 0.001
ROOT    = pathlib.Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "zolp_tt_3p30V_27C.lib"


def printed_figures(result):
    """{name: number} of a post script's "name = number" lines, which must have run cleanly."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value) if "." in value else int(value)
    return found


def fresh_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def boxes(canvas, pair):
    """Boxes of one layer of a canvas, in microns."""
    shapes = canvas.cell.shapes(canvas.layer(pair))
    return [shape.box.to_dtype(DBU) for shape in shapes.each() if shape.is_box()]


@pytest.fixture
def layout():
    return fresh_layout()


@pytest.fixture
def canvas(layout):
    return Canvas(layout, "trial")


@pytest.fixture
def contacts(canvas):
    """Contact boxes drawn so far on the trial canvas."""
    return lambda: boxes(canvas, layers.CONT)


# ------------------------------------------------------------------------------
# Benches and the typical Liberty
# ------------------------------------------------------------------------------

def bench_at_tt(name):
    """What signoff sim prints for one bench at tt."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    run = subprocess.run(["signoff", "sim", "signoff/zolp.toml", name, "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def typical_library():
    if not TYPICAL.exists():
        pytest.fail(f"{TYPICAL.relative_to(ROOT)} is missing; run make lib")
    return liberty.read(TYPICAL)


def capacitance(lib, cell, pin):
    return float(lib.one("cell", cell).one("pin", pin).simple["capacitance"])


# ------------------------------------------------------------------------------
# Wires of the routed block
# ------------------------------------------------------------------------------

def block_extraction(style, ohms, leave_out=()):
    """SPEF text of a style's block nets, each load one resistor from its driver."""
    parts = fifo.block_fifo(style)
    ports = dict(fifo.block_ports())
    pins = {}
    for part in parts:
        for pin, net in part.pins:
            direction = "O" if pin in fifo.OUTPUTS else "I"
            pins.setdefault(net, []).append((f"{part.name}:{pin}", direction, part.cell))
    lines = ["*SPEF \"ieee 1481-1999\"", "*DESIGN \"zolp_fifos\"", "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER []", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS"]
    lines += [f"{net} {'I' if direction == 'input' else 'O'}" for net, direction in ports.items() if net in pins]
    lines.append("")
    for net, connections in pins.items():
        if net in leave_out:
            continue
        entries = [(f"*I {name} {direction} *D {cell}", name, direction) for name, direction, cell in connections]
        if net in ports:
            entries.append((f"*P {net} {'I' if ports[net] == 'input' else 'O'}", net,
                            "O" if ports[net] == "input" else "I"))
        source = next(name for _, name, direction in entries if direction == "O")
        lines += [f"*D_NET {net} 2", "*CONN"] + [entry for entry, _, _ in entries]
        lines += ["*CAP", f"1 {source} 2", "*RES"]
        lines += [f"{number} {source} {name} {ohms}"
                  for number, (_, name, _) in enumerate([entry for entry in entries if entry[1] != source], 1)]
        lines += ["*END", ""]
    return "\n".join(lines)
