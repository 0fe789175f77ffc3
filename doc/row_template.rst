================================
zolp row template for SG13G2 HV
================================

1. Design
=========

Every zolp cell sits on one row template of thick-oxide devices,
``sg13_hv_nmos`` and ``sg13_hv_pmos`` at 3.3 V. The numbers below are fixed in
``zolp/template.py``. Each is set by a rule of "SG13G2 Layout Rules", named
beside it, or by the kit's technology LEF. A change of any number is an
architecture change.

The site is given in the following table.

============  ===============  =============================================
Item          Value            Reason
============  ===============  =============================================
Site          zolp_site        0.48 x 5.04 um, CLASS CORE, SYMMETRY Y
Width         0.48 um          one Metal2 pitch of the technology LEF
Height        5.04 um          twelve Metal1 pitches of 0.42 um
============  ===============  =============================================

The routing grid and the rails are given in the following table.

=====================  ==============================  ===========================================
Item                   Value                           Reason
=====================  ==============================  ===========================================
Metal1 tracks          horizontal, 0.42 um pitch       technology LEF
Metal2 tracks          vertical, 0.48 um pitch         technology LEF
Rails                  VSS and VDD on Metal1, 0.44 um  centred on the bottom and top edges
Metal1 track numbers   track k at y = 0.42 k um        tracks 0 and 12 are the rails
Metal1 signal tracks   tracks 2 to 10, y = 0.84 to     tracks 1 and 11 lie 0.12 um from a rail,
                       4.20 um                         under M1.e (0.22 um beside a wide line)
Metal2 pin tracks      x = 0.24 + 0.48 n               the site centres, reached by Via1 in every
                                                       row and flip
=====================  ==============================  ===========================================

The device bands, wells, implant and oxide are given in the following table.
All heights are from the cell's bottom edge.

=====================  ==========================  ============================================
Item                   Value                       Reason
=====================  ==========================  ============================================
NMOS Activ band        y = 0.58 to 1.58 um         pSD.j1 (0.40 um) from the tap's P+ tie
                                                   implant, which ends at y = 0.18 um
NMOS W                 at most 1.00 um per finger  the band
NWell lower edge       y = 2.21 um                 NW.d1 (0.62 um) above the NMOS band
pSD lower edge         y = 2.21 um                 pSD.j1 above the NMOS gates
PMOS Activ band        y = 2.85 to 4.35 um         NW.c1 (0.62 um) above the NWell edge,
                                                   pSD.i1 (0.40 um) below the pSD edge
PMOS W                 at most 1.50 um per finger  the band
pSD upper edge         y = 4.80 um, edge to edge   pSD.i1 above the PMOS band, pSD.d1 and
                                                   Cnt.g1 below the tap's N+ tie
NWell upper edge       0.77 um above the top edge  NW.e1 (0.62 um) around the tap's N+ tie
NWell at the sides     0.24 um beyond each side    NW.e1 at a row end, with the tie 0.38 um in
ThickGateOx            edge to edge in x, from     TGO.a (0.27 um) around the rail ties;
                       0.43 um below to 0.43 um    abutted rows merge under TGO.e
                       above the cell
Side keep-out          Activ 0.155 um, gates       Act.b and Gat.b1 across a junction
                       0.14 um inside each side
DigiBnd                not drawn                   its relaxed well rules serve the kit's 1.2 V
                                                   libraries; these cells keep the full values
=====================  ==========================  ============================================

The devices are given in the following table.

====================================  ============================  ========================================
Item                                  Value                         Reason
====================================  ============================  ========================================
NMOS gate length                      0.45 um                       Gat.a3
PMOS gate length                      0.40 um                       Gat.a4
Keeper gate length                    0.60 um, W 0.30 um            weak against precharge and pull-down
Contacted gate pitch                  0.83 um least, 0.96 um        0.45 + 2 x 0.11 (Cnt.f) + 0.16 (Cnt.a),
                                      on the site grid              and columns may sit off the site grid
Uncontacted series gate               0.70 um least pitch           0.45 + 0.25 (Gat.b1)
Gate contacts of the row cells        between the bands, on Metal1  Cnt.e (0.14 um) from both bands
                                      tracks 5 and 6 (y = 2.10 and
                                      2.52 um)
Gate contacts of the other cells      between the bands, in three   M1.a plus M1.b apart, the lowest
                                      rows off the track grid at    0.15 um above the NMOS band (Cnt.e)
                                      y = 1.81, 2.15 and 2.49 um
====================================  ============================  ========================================

2. Taps and latch-up
====================

The logic cells are tapless. ``zolp_tap`` holds a P+ tie under VSS and an N+
tie under VDD, each 0.68 x 0.30 um with one contact on the site centre. The
tap is three sites wide, so that each tie stands 0.38 um inside the tap's
sides and NW.e1 holds at a row end. Its P+ implant runs edge to edge, so that
taps of neighbouring rows on the site grid either merge or stand at least
0.48 um apart (pSD.b, 0.31 um). A first drawing with the implant 0.03 um
around the tie failed pSD.b in signoff's abutment check, where taps of two
rows met 0.96 um apart.

The tap policy is listed in the following table.

=================  =======================  ==========================================
Item               Value                    Reason
=================  =======================  ==========================================
Tap pitch          36.00 um in every row    LU.a and LU.b, 20 um from any Activ
Row ends           ``zolp_tap`` as end cap  the same ties close each row
Worst distance     about 17.7 um            half the space between two ties, under 20
=================  =======================  ==========================================

3. P+ tie placement
===================

The P+ tie can lie under the VSS rail, with the NMOS band at y = 0.58 to
1.58 um and W up to 1.00 um, or inside the tap's own PWell, which lets the
band start at y = 0.30 um with W up to 1.28 um. Both were drawn as one rail of
the PS0 gate (precharge 1.00/0.40, A1 and B1 in series over the foot, keeper
0.30/0.60, output inverter, 10 fF load) with the project's PCells, checked by
the kit's DRC and LVS through signoff, extracted, and simulated (``make
band-trial`` of 2026-12-19, decks and logs in build/band_trial/sim). T_EVAL
runs from B1 rising through 50 % to Z rising through 50 %, with the foot
already on.

The trial's figures are listed in the following table.

==================  ===============  =========  =====  ===========  ===========
Trial               NMOS band, um    W, um      Width  T_EVAL tt    T_EVAL ss
==================  ===============  =========  =====  ===========  ===========
Tie under VSS       0.58 to 1.58     1.00       4.80   196.5 ps     296.6 ps
Tie in own PWell    0.30 to 1.58     1.28       4.80   184.0 ps     278.1 ps
==================  ===============  =========  =====  ===========  ===========

Both trial cells take 10 sites, and the well-tie tap stays 3 sites wide,
because the N+ tie under VDD already sets the tap's width through NW.e1. The
well tie evaluates 6.2 % faster at ss. It also brings the NMOS band down to
the VSS rail, where a narrow device's single contact would stand 0.10 um from
the rail against M1.e (0.22 um), so keepers and other narrow devices must be
lifted off the band's foot, which one finger row cannot do.

The template keeps the tie under VSS. The cell widths are equal, the 6 %
gain in T_EVAL applies to every style of the study alike, and the rail tie
lets narrow devices share a row with the wide ones.

4. Cells of step 1
==================

The cells of step 1 and their sizes are listed in the following table
(``make`` and signoff run of 2026-12-19, report
build/signoff/zolp/report.json, figures CELL.area_um2).

================  =========  =====  ==========
Cell              Width, um  Sites  Area, um2
================  =========  =====  ==========
zolp_tap          1.44       3      7.26
zolp_fill_1       0.48       1      2.42
zolp_fill_2       0.96       2      4.84
zolp_fill_4       1.92       4      9.68
zolp_fill_8       3.84       8      19.35
zolp_tiehi        1.44       3      7.26
zolp_tielo        1.44       3      7.26
zolp_inv_1        1.44       3      7.26
zolp_buf_2        3.36       7      16.93
zolp_dand2_1      9.60       20     48.38
================  =========  =====  ==========

``zolp_inv_1`` is 7.26 um2, the figure the architecture, section 5, counts
for it. ``zolp_dand2_1`` is 9.60 um wide against 10.08 um from the plan's
formula of one 0.96 um column per NMOS. Its two series stacks leave their
inner node uncontacted, and its columns stand at the least contacted pitch,
so the ten NMOS fit in two Activ islands of 20 sites. The formula is therefore
not a floor for this cell; the area floor test uses the packed row instead.

5. Run times
============

The run times of step 1 on this machine (8 cores), before characterisation
and the later cells, are listed in the following table. The README lists the
later runs of CI.

==================================  =======  ===========================
Run                                 Time     Record
==================================  =======  ===========================
``make`` (draw and LEF, 10 cells)   1.6 s    make gds of 2026-12-19
``signoff run signoff/zolp.toml``   37 s     signoff run of 2026-12-19
``.ci/run`` on a clean clone        45 s     clone of 2026-12-19, empty
                                             HOME, before the band trial
==================================  =======  ===========================
