# ------------------------------------------------------------------------------
# rules.py  Rule values from "SG13G2 Layout Rules" used here
# ------------------------------------------------------------------------------

# Manufacturing grid
GRID = 0.005

# Activ
ACT_A   = 0.15    # Act.a   width
ACT_B   = 0.21    # Act.b   space or notch
ACT_C   = 0.23    # Act.c   source or drain extension beyond a gate

# Thick gate oxide
TGO_A   = 0.27    # TGO.a   ThickGateOx extension over Activ
TGO_C   = 0.34    # TGO.c   ThickGateOx extension over a gate

# GatPoly
GAT_A3  = 0.45    # Gat.a3  3.3 V NFET channel length
GAT_A4  = 0.40    # Gat.a4  3.3 V PFET channel length
GAT_B   = 0.18    # Gat.b   GatPoly space
GAT_B1  = 0.25    # Gat.b1  space between 3.3 V gates over Activ
GAT_C   = 0.18    # Gat.c   end cap beyond Activ
GAT_D   = 0.07    # Gat.d   GatPoly space to Activ
GAT_E   = 0.09    # Gat.e   GatPoly area, um2

# Cont
CNT_A   = 0.16    # Cnt.a   width
CNT_B   = 0.18    # Cnt.b   space
CNT_C   = 0.07    # Cnt.c   Activ enclosure
CNT_D   = 0.07    # Cnt.d   GatPoly enclosure
CNT_E   = 0.14    # Cnt.e   contact on GatPoly to Activ
CNT_F   = 0.11    # Cnt.f   contact on Activ to GatPoly
CNT_G1  = 0.09    # Cnt.g1  pSD space to contact on N+ Activ
CNT_G2  = 0.09    # Cnt.g2  pSD overlap of contact on P+ Activ

# Metal1
M1_A    = 0.16    # M1.a    width
M1_B    = 0.18    # M1.b    space
M1_C1   = 0.05    # M1.c1   end cap over a contact
M1_D    = 0.09    # M1.d    area, um2
M1_E    = 0.22    # M1.e    space beside a line wider than 0.30

# Via1 and Metal2
V1_A    = 0.19    # V1.a    width
V1_C1   = 0.05    # V1.c1   Metal1 end cap over Via1
M2_A    = 0.20    # Mn.a    Metal2 width
M2_C    = 0.005   # Mn.c    Metal2 enclosure of Via1
M2_C1   = 0.05    # Mn.c1   Metal2 end cap over Via1

# Wells and implants
NW_C1   = 0.62    # NW.c1   NWell enclosure of thick P+ Activ
NW_D1   = 0.62    # NW.d1   NWell space to thick N+ Activ
NW_E1   = 0.62    # NW.e1   NWell enclosure of a thick N+ tie
PSD_C1  = 0.03    # pSD.c1  pSD enclosure of P+ Activ in PWell
PSD_D1  = 0.03    # pSD.d1  pSD space to N+ Activ in NWell
PSD_I1  = 0.40    # pSD.i1  pSD enclosure of a thick PFET gate
PSD_J1  = 0.40    # pSD.j1  pSD space to a thick NFET gate

# Latch-up
LU_A    = 20.0    # LU.a    P+ Activ in NWell to an NWell tie
LU_B    = 20.0    # LU.b    N+ Activ in PWell to a substrate tie


class RuleError(ValueError):
    """A request that breaks a rule of the template or the kit."""


def on_grid(value, name):
    """Check a size against the 5 nm grid."""
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{name} = {value} um is off the {GRID} um manufacturing grid")
    return round(steps) * GRID
