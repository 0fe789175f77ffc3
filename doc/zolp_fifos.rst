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
that makes RESETB for the ``zolp_nand3_1`` of each stage's EVALB. Every
output port is driven by a ``zolp_buf_2`` of its own. The block also holds
one spare of each library cell that no FIFO places, ``zolp_nand2_1`` and
``zolp_c2s_1``, with its inputs on a ``zolp_tielo`` and its output on a
port of its own. Net and instance names carry the style as a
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
spare_out_nand2_1                 output     the spare ``zolp_nand2_1``, at 1
spare_out_c2s_1                   output     the spare ``zolp_c2s_1``, at 0
VDD, VSS                          inout      3.3 V supply and ground
================================  =========  ==========================================

3. Operation
============

Hold RESET high from power-up. Every stage then precharges, and every D is
held at 1 by its set input. Hold D(11), D(12) and the left word at 0 during
reset. Release RESET after 30 stage delays of T_EVAL + T_DETECT, 23.1 ns at
tt and 35.2 ns at ss, and every D falls to 0. The left end then drives a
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
2026-12-21 on a166267).

========================  =======================================
Item                      Value
========================  =======================================
Die                       176.16 x 181.44 um
Core                      170.40 x 171.36 um, 34 rows of 355 sites
Core area                 29,200 um2
Logic cell area           17,365 um2, 59.5 % of the core
Logic and tap area        19,034 um2, 65.2 % of the core
Placement density         0.70
========================  =======================================

The core is sized from the logic cell area at 60 % utilisation. Taps stand
36 um apart and at both ends of every row, and the power grid is the row
template's Metal1 rails with Metal4 straps at a 19.20 um pitch.

The instances are listed in the following table (same run). Every row cell
of the library is placed, two of them as spares.

==================  =========  ==================  =========
Cell                Instances  Cell                Instances
==================  =========  ==================  =========
zolp_dand2_1        80         zolp_buf_2          44
zolp_dand2la_1      80         zolp_tiehi          40
zolp_or2_1          160        zolp_tielo          41
zolp_c2_1           20         zolp_inv_1          2
zolp_c2_2           60         zolp_tap            230
zolp_c2s_1          1          zolp_fill_8         359
zolp_c2s_2          20         zolp_fill_4         180
zolp_ac2_1          20         zolp_fill_2         201
zolp_nand2_1        1          zolp_fill_1         208
zolp_nand3_1        20
zolp_dly4_1         20
==================  =========  ==================  =========

The routing is summarised in the following table (same run). The router runs
on Metal1 to Metal4 with seed 42 and ends with no violation, and global
routing used 11 % of its resources with no overflow.

==================  ==========================================
Item                Value
==================  ==========================================
Wire length         20,377 um
By layer            Metal1 392, Metal2 9,063, Metal3 9,151,
                    Metal4 1,769 um
Vias                5,140 (Via1 2,546, Via2 2,268, Via3 326)
Router violations   222, 89, 103, 1, then 0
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
of 2026-12-21 on a166267).

================  =============  ===========  ========
Net               Length, um     C, fF        R, ohm
================  =============  ===========  ========
lp31_d11 (port)   119.0          17.50        394
lp21_d11 (port)   99.4           14.79        486
lp31_d7           92.3           13.53        443
lp31_d6           86.9           12.70        440
lp21_d10          84.2           11.62        340
================  =============  ===========  ========

The longest EVALB nets are listed in the following table (same run).

================  =============  ===========  ========
Net               Length, um     C, fF        R, ohm
================  =============  ===========  ========
lp21_evalb9       62.6           10.33        289
lp31_evalb6       51.8           7.52         304
lp21_evalb5       51.4           7.83         243
lp21_evalb8       51.1           8.59         203
================  =============  ===========  ========

R is the sum of the net's resistors. Vias make about 90 % of it, at the
technology LEF's 20 ohm a cut. One net of the block of 2026-12-20 was
checked by hand. lp21_d9 ran 47.455 um on Metal2 and 25.920 um on Metal3,
0.20 um wide, and the technology LEF's area and edge capacitances gave
6.80 fF. Its extracted
ground capacitance was 6.74 fF, and 5.22 fF of coupling to its neighbours
came on top. tests/test_block.py repeats the comparison on every build,
with the lengths read from the block's DEF, and holds the two within 5 %.

6. Verification
===============

``signoff run signoff/zolp.toml`` checks the block as its routed block. The
GDS passes the kit's DRC deck and matches the netlist in LVS, 6,150 devices,
in the run of 2026-12-21 on a166267, where the routed check took 99 s beside
the other checks on 8 cores.

The PS0 and LP3/1 token benches carry the wires of this block at both
corners and pass their rows (the timing study, sections 3 and 7).
tests/test_fifo_gate.py runs all four FIFOs of the Verilog models with their
token ends, and each carries the 64 tokens in order.