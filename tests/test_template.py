# ------------------------------------------------------------------------------
# test_template.py  Device limits and numbers of the row template
# ------------------------------------------------------------------------------

import pytest

from zolp import rules, template

N_LENGTH = template.NMOS_LENGTH
P_LENGTH = template.PMOS_LENGTH


# ------------------------------------------------------------------------------
# Requests outside the template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("check, width, length, rule", [
    (template.check_nmos, 1.005, N_LENGTH, r"NMOS band \(1.0 um, pSD.j1 and NW.d1\)"),
    (template.check_pmos, 1.505, P_LENGTH, r"PMOS band \(1.5 um, NW.c1 and pSD.i1\)"),
    (template.check_nmos, 1.00,  0.445,    r"under Gat.a3"),
    (template.check_pmos, 1.50,  0.395,    r"under Gat.a4"),
    (template.check_nmos, 0.503, N_LENGTH, r"NMOS W = 0.503 um is off the 0.005 um manufacturing grid"),
    (template.check_pmos, 0.503, P_LENGTH, r"PMOS W = 0.503 um is off the 0.005 um manufacturing grid"),
    (template.check_nmos, 1.00,  0.452,    r"NMOS L = 0.452 um is off the 0.005 um manufacturing grid"),
    (template.check_nmos, 0.295, N_LENGTH, r"cannot hold a contact \(Cnt.a"),
    (template.check_pmos, 0.295, P_LENGTH, r"cannot hold a contact \(Cnt.a"),
], ids=["nmos-w-above", "pmos-w-above", "nmos-l-short", "pmos-l-short", "nmos-w-grid", "pmos-w-grid",
        "nmos-l-grid", "nmos-w-small", "pmos-w-small"])
def test_device_outside_template(check, width, length, rule):
    with pytest.raises(rules.RuleError, match=rule):
        check(width, length)


@pytest.mark.parametrize("check, width, length", [
    (template.check_nmos, 1.00, 0.45),
    (template.check_pmos, 1.50, 0.40),
    (template.check_nmos, 0.30, 0.45),
    (template.check_pmos, 0.30, 0.40),
    (template.check_nmos, 0.60, 2.00),
], ids=["nmos-widest", "pmos-widest", "nmos-narrowest", "pmos-narrowest", "nmos-long-keeper"])
def test_device_at_limit(check, width, length):
    check(width, length)


# Trial band with the P+ tie in the tap's own PWell
def test_trial_band_limit():
    largest = template.WELL_TIE_NMOS_MAX_W
    template.check_nmos(largest, N_LENGTH, largest)
    with pytest.raises(rules.RuleError, match=r"NMOS band \(1.28 um"):
        template.check_nmos(largest + 0.005, N_LENGTH, largest)


# Manufacturing grid
@pytest.mark.parametrize("value", [0.503, 0.0025, 1.0001])
def test_off_grid(value):
    with pytest.raises(rules.RuleError, match="manufacturing grid"):
        rules.on_grid(value, "size")


@pytest.mark.parametrize("value", [0.0, 0.005, 0.455, 36.0, -0.43])
def test_on_grid(value):
    assert rules.on_grid(value, "size") == pytest.approx(value, abs=1e-12)


# ------------------------------------------------------------------------------
# Numbers a library user relies on
# ------------------------------------------------------------------------------

def test_bands_hold_their_widest_finger():
    assert template.NMOS_TOP - template.NMOS_BOTTOM == pytest.approx(template.NMOS_MAX_W)
    assert template.PMOS_TOP - template.PMOS_BOTTOM == pytest.approx(template.PMOS_MAX_W)


def test_gate_pitch_holds_a_contact():
    contacted = N_LENGTH + 2 * rules.CNT_F + rules.CNT_A
    assert template.GATE_PITCH >= contacted - 1e-9
    assert template.GATE_PITCH / template.SITE_WIDTH == pytest.approx(2)


def test_signal_tracks():
    assert len(template.M1_TRACKS) == 9
    assert template.M1_TRACKS[0] == pytest.approx(0.84)
    assert template.M1_TRACKS[-1] == pytest.approx(4.20)


# Rounding up to whole sites
@pytest.mark.parametrize("width, count", [(0.48, 1), (1.44, 3), (1.445, 4), (3.36, 7), (3.365, 8)])
def test_sites(width, count):
    assert template.sites(width) == count
