==========================================
zolp_fifos routed block of the four FIFOs
==========================================

1. Design
=========

zolp_fifos holds the four FIFOs of the timing study, PS0, LP3/1, LP2/2 and
LP2/1, each 4 bits wide and 10 stages deep, as the architecture's section
4.1 wires them. ``python3 -m zolp.fifo`` writes its structural Verilog,
build/fifo/zolp_fifos.v, from the same stage description that gives the
token decks. OpenROAD places and routes it by flow/zolp_fifos.tcl,
flow/merge_gds.py merges the cells' GDS into the block's, and OpenRCX
extracts its nets by flow/extract.tcl. ``make block`` runs all three.

Each FIFO has its own RESET buffer, a ``zolp_buf_2`` that drives the set
inputs of its ten stages. The lookahead FIFOs also have a ``zolp_inv_1``
that makes RESETB for their EVALB NAND2s. Every output port is driven by a
``zolp_buf_2`` of its own. Net and instance names carry the style as a
prefix, so stage 4's done of LP2/2 is ``lp22_d4``.

2. Ports
========

The ports of one FIFO are listed in the following table, where S stands
for the style's prefix, ``ps0``, ``lp31``, ``lp22`` or ``lp21``, and B for a
bit from 0 to 3. RESET is shared by all four.

================================  =========  ==========================================
Port                              Direction  Function
================================  =========  ==========================================
RESET                             input      reset of every FIFO, high from power-up
S_z0_B_0, S_z0_B_1                input      stage 0's word, false and true rails
S_d11                             input      D(11), stage 10's PC
S_d12                             input      D(12), stage 10's EVALB, in lp31 and lp21
S_out_z10_B_0, S_out_z10_B_1      output     stage 10's word, buffered
S_out_d1, S_out_d2                output     D(1) and D(2), buffered, for stage 0
VDD, VSS                          inout      3.3 V supply and ground
================================  =========  ==========================================

3. Operation
============

Hold RESET high from power-up. Every stage then precharges, and every D is
held at 1 by its set input. Hold D(11), D(12) and the left word at 0 during
reset. Release RESET after 30 stage delays of T_EVAL + T_DETECT, 20.7 ns at
tt and 31.5 ns at ss, and every D falls to 0. The left end then drives a
token as stage 0 would, and the right end answers with D(11) and D(12) as
stages 11 and 12 would. Each style's protocol at both ends is that of the
environment benches/fifo_env.v, which the architecture's section 4.3
describes.

The outputs pass one ``zolp_buf_2`` each. The token benches sense stage 10's
word and D(1) and D(2) before these buffers, where a next stage would sit,
and the buffers load those nets.

4. Layout
=========

The floorplan is given in the following table (``make block`` of
2026-12-20).

========================  =======================================
Item                      Value
========================  =======================================
Die                       169.92 x 176.40 um
Core                      164.16 x 166.32 um, 33 rows of 342 sites
Core area                 27,303 um2
Logic cell area           16,146 um2, 59.1 % of the core
Logic and tap area        17,764 um2, 65.1 % of the core
Placement density         0.70
========================  =======================================

The core is sized from the logic cell area at 60 % utilisation. Taps stand
36 um apart and at both ends of every row, and the power grid is the row
template's Metal1 rails with Metal4 straps at a 19.20 um pitch.

The instances are listed in the following table (same run). Every row cell
of the library is placed, so the block needs no spare instance.

==================  =========  ==================  =========
Cell                Instances  Cell                Instances
==================  =========  ==================  =========
zolp_dand2_1        80         zolp_buf_2          44
zolp_dand2la_1      80         zolp_tiehi          40
zolp_or2_1          160        zolp_tielo          40
zolp_c2_1           80         zolp_inv_1          2
zolp_c2s_1          20         zolp_tap            223
zolp_ac2_1          20         zolp_fill_8         334
zolp_nand2_1        20         zolp_fill_4         174
                               zolp_fill_2         185
                               zolp_fill_1         205
==================  =========  ==================  =========

The routing is summarised in the following table (same run). The router runs
on Metal1 to Metal4 with seed 42 and ends with no violation, and global
routing used 11 % of its resources with no overflow.

==================  ==========================================
Item                Value
==================  ==========================================
Wire length         18,990 um
By layer            Metal1 300, Metal2 8,288, Metal3 8,542,
                    Metal4 1,858 um
Vias                4,970 (Via1 2,453, Via2 2,167, Via3 350)
Router violations   317, 123, 123, then 0
==================  ==========================================

5. Parasitics
=============

OpenRCX extracts every routed net with the kit's rules
libs.tech/librelane/openrcx/IHP_rcx_patterns.rules, the set that the kit's
own librelane configuration takes as nominal. Couplings under 0.1 fF are
grounded. The ss corner uses the same rules, so its wires equal tt's and
carry no rise of resistance at 125 C. The kit's other sets,
ihp-sg13g2.{min,nom,max}.magic.rules, are left out because nom.magic gave
2.33 times the nominal rules' capacitance on this block. Its ground
capacitance agreed within 5 % and its resistance within 0.2 %, but its
coupling was 5.9 times as large, so max.magic is no credible slow corner.

The longest PC nets, each a D(N+1) that drives stage N's PC pins, are
listed in the following table with their extracted totals (``make block``
of 2026-12-20).

================  =============  ===========  ========
Net               Length, um     C, fF        R, ohm
================  =============  ===========  ========
lp21_d11 (port)   85.9           12.34        360
ps0_d11 (port)    79.0           9.98         216
lp21_d9           73.4           11.96        333
lp31_d4           69.4           9.71         330
lp21_d10          66.2           10.56        451
================  =============  ===========  ========

The longest EVALB nets are listed in the following table (same run).

================  =============  ===========  ========
Net               Length, um     C, fF        R, ohm
================  =============  ===========  ========
lp31_evalb3       47.7           6.32         382
lp21_evalb10      46.0           7.71         301
lp31_evalb2       42.9           6.20         320
lp21_evalb7       42.1           8.11         300
================  =============  ===========  ========

R is the sum of the net's resistors. Vias make about 90 % of it, at the
technology LEF's 20 ohm a cut. One net of the same run was checked by hand.
lp21_d9 runs 47.455 um on Metal2 and 25.920 um on Metal3, 0.20 um wide, and
the technology LEF's area and edge capacitances give 6.80 fF. Its extracted
ground capacitance is 6.74 fF, and 5.22 fF of coupling to its neighbours
comes on top. tests/test_block.py repeats the comparison on every build,
with the lengths read from the block's DEF, and holds the two within 5 %.

6. Verification
===============

``signoff run signoff/zolp.toml`` checks the block as its routed block. The
GDS passes the kit's DRC deck and matches the netlist in LVS, 5,768 devices.
The routed check took 40 s in the CI run of 2f604d3 on 8 cores.

The PS0 token bench carries the wires of this block at both corners and
passes its four rows. The LP3/1 token bench runs on the same wires and
fails, because its detectors miss the spacer (the timing study, section 7).
tests/test_fifo_gate.py runs all four FIFOs of the Verilog models with their
token ends. PS0, LP2/2 and LP2/1 carry the 64 tokens in order. LP3/1 stalls
after two tokens, because the C-element models swallow the 320 ps spacer
that its early evaluation leaves at a stage's outputs. That run is a listed
miss and stands on signoff/pending.