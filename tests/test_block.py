# ------------------------------------------------------------------------------
# test_block.py  Routed lengths and one net's extraction by hand
# ------------------------------------------------------------------------------

import pathlib

import pytest

from zolp import routes, spef

ROOT   = pathlib.Path(__file__).resolve().parents[1]
DEF    = ROOT / "build" / "block" / "zolp_fifos.def"
SPEF   = ROOT / "build" / "block" / "zolp_fifos.tt.spef"

# A net of two wires, a patch and two vias, in DEF units of 1 nm
ROUTE = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
NETS 2 ;
    - other ( u1 Y ) + USE SIGNAL ;
    - n1 ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 ) ( * 5000 )
      NEW Metal3 ( 1000 5000 ) ( 4500 * ) ( * 5500 )
      NEW Metal1 ( 1000 2000 ) Via1_YY
      NEW Metal2 ( 1000 5000 ) Via2_YX
      NEW Metal2 ( 1000 5000 ) RECT ( -100 0 100 380 )
      + WEIGHT 1 ;
END NETS
"""


# ------------------------------------------------------------------------------
# Routed lengths
# ------------------------------------------------------------------------------

def test_lengths_and_vias_of_a_route():
    lengths, vias = routes.routed_lengths(ROUTE, "n1")
    assert lengths == {"Metal2": pytest.approx(3.0), "Metal3": pytest.approx(4.0)}
    assert vias == {"Via1_YY": 1, "Via2_YX": 1}


@pytest.mark.parametrize("old, new, says", [
    ("( * 5000 )", "( 1200 5000 )", "diagonal"),
    ("( * 5000 )", "( * 5O00 )", "not a coordinate"),
    ("( * 5000 )", "( * )", "not a point"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "UNITS"),
    ("- n1 (", "- n2 (", "no net n1"),
    ("+ WEIGHT 1", "GARBAGE", "after a segment"),
    ("+ ROUTED", "+ FIXED", "not routed"),
    ("END NETS", "", "no NETS section"),
], ids=["diagonal", "coordinate", "short_point", "units", "missing_net", "garbage", "unrouted", "no_end"])
def test_garbled_route_fails(old, new, says):
    assert old in ROUTE
    with pytest.raises(routes.RouteError, match=says):
        routes.routed_lengths(ROUTE.replace(old, new, 1), "n1")


# ------------------------------------------------------------------------------
# One net of the block by hand
# ------------------------------------------------------------------------------

# Per-length figures of the kit's sg13g2_tech.lef: wire width in um,
# CPERSQDIST in pF/um2, EDGECAPACITANCE in pF/um, RPERSQ in ohm, and 20 ohm a
# via cut. They hold no coupling to neighbours, so the hand figure is set
# against the net's ground caps alone.
LAYERS = {"Metal1": (0.16, 3.49e-5, 3.16e-5, 0.135),
          "Metal2": (0.20, 1.81e-5, 4.47e-5, 0.103),
          "Metal3": (0.20, 1.20e-5, 4.48e-5, 0.103),
          "Metal4": (0.20, 8.94e-6, 4.50e-5, 0.103)}
VIA_OHMS = 20


def built(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; make block writes it")
    return path.read_text()


def test_block_net_against_hand_calculation():
    # lp21_d9, a long PC net of LP2/1
    lengths, vias = routes.routed_lengths(built(DEF), "lp21_d9")
    net = spef.read(built(SPEF))["lp21_d9"]
    farads = sum(length * (LAYERS[layer][0] * LAYERS[layer][1] + 2 * LAYERS[layer][2]) * 1e-12
                 for layer, length in lengths.items())
    grounded = sum(value for _, value in net.grounds)
    assert grounded == pytest.approx(farads, rel=0.05)
    assert net.total > grounded
    ohms = sum(length / LAYERS[layer][0] * LAYERS[layer][3] for layer, length in lengths.items())
    ohms += VIA_OHMS * sum(vias.values())
    assert sum(resistor[2] for resistor in net.resistors) == pytest.approx(ohms, rel=0.05)
