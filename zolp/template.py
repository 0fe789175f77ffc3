# ------------------------------------------------------------------------------
# template.py  Thick-oxide row template of the zolp library
# ------------------------------------------------------------------------------

from zolp import rules

# Site and grid
SITE_WIDTH      = 0.48    # one Metal2 pitch
ROW_HEIGHT      = 5.04    # 12 Metal1 tracks
M1_PITCH        = 0.42    # Metal1 horizontal, technology LEF
M2_PITCH        = 0.48    # Metal2 vertical, technology LEF
M1_TRACKS       = [round(0.42 * k, 3) for k in range(2, 11)]     # tracks 2 to 10, track k at 0.42 k

# Rails
RAIL_WIDTH      = 0.44    # centred on the bottom and top edges

# NMOS band, with the P+ tie under the VSS rail
NMOS_BOTTOM     = 0.58    # pSD.j1 above the tie implant at 0.18
NMOS_TOP        = 1.58
NMOS_MAX_W      = 1.00

# Wells and implants
NWELL_BOTTOM    = 2.21    # NW.d1 above the NMOS band
PSD_BOTTOM      = 2.21
PSD_TOP         = 4.80    # pSD.i1 above the PMOS band, pSD.d1 below the N+ tie
NWELL_ABOVE     = 0.77    # NW.e1 around the N+ tie
NWELL_BESIDE    = 0.24

# PMOS band
PMOS_BOTTOM     = 2.85    # NW.c1 above the NWell edge
PMOS_TOP        = 4.35    # pSD.i1 below the pSD edge
PMOS_MAX_W      = 1.50

# Thick gate oxide, edge to edge in x
TGO_BELOW       = 0.43    # TGO.a around the rail ties
TGO_ABOVE       = 0.43

# Rail ties of the tap
TIE_HALF        = 0.15    # contact half width plus Cnt.c
TIE_PSD_HALF    = 0.18    # plus pSD.c1
TIE_INSET       = 0.38    # NW.e1 from the NWell side edge

# Side keep-outs
ACTIV_INSET     = 0.155   # Act.b across a junction
GATE_INSET      = 0.14    # Gat.b1 across a junction

# Gates
NMOS_LENGTH     = 0.45    # Gat.a3
PMOS_LENGTH     = 0.40    # Gat.a4
GATE_PITCH      = 0.96    # contacted, two sites

# Taps
TAP_PITCH       = 36.0    # LU.a and LU.b at 20 um from any Activ

# Gate contact rows between the bands
GATE_CONTACT_LOW  = 2.10  # Metal1 track 5
GATE_CONTACT_HIGH = 2.52  # Metal1 track 6

# Band trial, P+ tie inside the tap's own PWell
WELL_TIE_NMOS_BOTTOM = 0.30
WELL_TIE_NMOS_MAX_W  = 1.28


def sites(width):
    """Width rounded up to whole sites."""
    count = int(round(width / SITE_WIDTH + 0.4999999))
    return count


# Device limits: band, rule of the least length, least length
LIMITS = {"NMOS": (NMOS_MAX_W, "pSD.j1 and NW.d1", "Gat.a3", rules.GAT_A3),
          "PMOS": (PMOS_MAX_W, "NW.c1 and pSD.i1", "Gat.a4", rules.GAT_A4)}


def check_device(kind, width, length, largest=None):
    """Raise for a device outside its band or the kit's rules."""
    band, band_rules, length_rule, least = LIMITS[kind]
    largest = band if largest is None else largest
    rules.on_grid(width, f"{kind} W")
    rules.on_grid(length, f"{kind} L")
    if width > largest + 1e-9:
        raise rules.RuleError(f"{kind} W = {width} um is above the {kind} band ({largest} um, {band_rules})")
    if width < 2 * rules.CNT_C + rules.CNT_A - 1e-9:
        raise rules.RuleError(f"{kind} W = {width} um cannot hold a contact (Cnt.a plus twice Cnt.c, 0.30 um)")
    if length < least - 1e-9:
        raise rules.RuleError(f"{kind} L = {length} um is under {length_rule} ({least} um)")


def check_nmos(width, length, largest=NMOS_MAX_W):
    """Raise for an NMOS outside the band or the kit's rules."""
    check_device("NMOS", width, length, largest)


def check_pmos(width, length):
    """Raise for a PMOS outside the band or the kit's rules."""
    check_device("PMOS", width, length)
