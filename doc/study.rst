====================================
zolp timing study of the FIFO styles
====================================

1. Scope
========

The study compares the cycle time of Williams' PS0 pipeline with the
lookahead styles of Singh and Nowick (LP3/1, LP2/2, LP2/1), each built as a
4-bit, 10-stage FIFO of zolp cells, as the architecture's sections 4.1 to 4.5
define them. This revision holds the PS0 and LP3/1 rows of the timing study, the area
of all four styles, and the choice of the spacer-capture fix of the
architecture's section 4.7 with its trials (section 7). The LP2/2 and LP2/1
rows and the asymmetric C-element's delays are not built and stand on
signoff/pending.

The stage delays of section 2 come from ngspice on the netlists that
``signoff extract`` writes from the drawn cells, with no wire between cells.
The token runs of sections 3, 4 and 7 also carry the wires of the routed
block ``zolp_fifos`` (its datasheet), which OpenRCX extracts with the kit's
nominal rules at both corners. The corners are tt (mos_tt, 3.3 V, 27 C) and
ss (mos_ss, 3.0 V, 125 C).

2. Stage delays
===============

The stage delays are measured by benches/timing_ps0.sp on one PS0 stage with
the loads that it sees in the FIFO. A gate's B pins are driven by the
previous stage's gate, its outputs load the next stage's B pin and its own
OR2, and D(N) drives the four PC pins of stage N-1. T_EVAL runs from the last
input rail rising to the output rail rising with the gate already
evaluating. T_EVAL from PC runs from PC falling with the inputs already high.
T_PRECH runs from PC rising to the output falling. T_DETECT runs from the
last output rail to D(N), through the OR2, a ``zolp_c2_2`` and the root
``zolp_c2s_2``, the fast detector that PS0 takes (section 7.4). All are
taken at 50 % of VDD.

The delays are listed in the following table (``python3 -m zolp.fifo
--end-delays`` of 2026-12-21, which runs ``signoff sim signoff/zolp.toml
timing_ps0``, runs in build/signoff/zolp.sim.timing_ps0). The last columns
are the same bench with ``zolp_c2_1`` and ``zolp_c2s_1`` (run of
2026-12-20).

======================  =========  =========  ==============  ==============
Delay                   tt, ps     ss, ps     tt, drawn, ps   ss, drawn, ps
======================  =========  =========  ==============  ==============
T_EVAL                  172.4      264.7      172.4           264.7
T_EVAL from PC          296.2      445.9      297.9           448.5
T_PRECH                 216.6      336.9      216.2           336.1
T_DETECT, rising        598.0      908.0      518.5           784.0
T_DETECT, falling       540.6      836.7      751.2           1196.7
======================  =========  =========  ==============  ==============

At tt a hand sum of the Liberty arcs at the bench's slews and loads gives
176.4 ps for T_EVAL and 612.5 ps for T_DETECT (rising).
tests/test_timing_ps0.py repeats the tt run and holds both within 30 ps and
60 ps of the hand figures. The falling hand sum, 576.4 ps, also lies within
60 ps of the rising T_DETECT, so that comparison no longer tells a swapped
edge. The test lists that as a miss and checks instead that the bench's
rise less fall, 57.4 ps, has the sign of the hand sums' 36.1 ps.

The same run gives the output rail's and D(N)'s edges, which set the
environment's output ramps (section 4). They are listed in the following
table as 20 to 80 % times.

======================  =========  =========
Edge                    tt, ps     ss, ps
======================  =========  =========
Output rail, rising     88.2       133.2
Output rail, falling    58.7       85.1
D(N), rising            209.8      317.2
D(N), falling           172.2      260.9
======================  =========  =========

3. Cycle time
=============

The PS0 FIFO carries the 64 tokens of tests/cases/fifo_tokens.hex from a left
end acting as stage 0 to a right end acting as stages 11 and 12. Its
``cycle_ns`` is the mean spacing of the words at the right end, from the
first token to the last. RESET is released after 30 stage delays of
T_EVAL + T_DETECT, and each run stops after the release, a fill of 10 stage
delays and 64 x 1.3 expected cycles from benches/fifo_cycles.toml, so a
FIFO that stalls runs no longer than one that passes.

The FIFO in the deck is the one placed in ``zolp_fifos``, with the buffers of
its output ports, and each of its nets carries its extracted resistors and
capacitors. Couplings to nets of other FIFOs are grounded. The ends sense
stage 10's word and D(1) and D(2) at their drivers, before the output
buffers, where a next stage would sit.

The simulated cycle is listed beside the reference's expression,
3 T_EVAL + 2 T_DETECT + T_PRECH, in the following table. The first rows
are the deck that CI runs with the fast detector of section 7.4
(``signoff run signoff/zolp.toml`` of 2026-12-21 on a166267, runs in
build/signoff/zolp/spec/fifo_ps0), each beside the expression with the
delays of section 2. The other rows are PS0 with the drawn detector. Its
runs with wires are the deck that CI ran (``signoff run signoff/zolp.toml``
of 2026-12-20, runs in build/signoff/zolp/spec/fifo_ps0). The runs without wires are the
same deck written by ``python3 -m zolp.fifo --no-wires`` (``signoff sim`` of
2026-12-20 with a scratch configuration, runs in
build/signoff/nowires.sim.fifo_ps0). The last rows are the deck of c2d4302,
before the block existed, with neither wires nor output buffers
(``signoff sim`` of 2026-12-20, runs in build/signoff/zolp.sim.fifo_ps0,
since overwritten).

==================================  ======  ============  ==============  ==========================
Deck                                Corner  ``cycle_ns``  Expression, ns  Simulated over expression
==================================  ======  ============  ==============  ==========================
With wires, fast detector           tt      2.3607        1.930           1.22
With wires, fast detector           ss      3.5877        2.947           1.22
With wires                          tt      2.4685        1.770           1.39
With wires                          ss      3.8018        2.698           1.41
No wires                            tt      2.2692        1.770           1.28
No wires                            ss      3.4644        2.698           1.28
No wires, no output buffers         tt      2.2323        1.770           1.26
No wires, no output buffers         ss      3.4292        2.698           1.27
==================================  ======  ============  ==============  ==========================

The wires lengthen the cycle by 8.8 % at tt and 9.7 % at ss. The output
buffers, which load stage 10's rails and D(1) and D(2), added 1.7 % and
1.0 %. Without wires the simulated cycle is about a quarter longer than the
expression. The expression counts the rising T_DETECT twice, but one of the
two detections in PS0's loop is a fall, which is 233 ps slower at tt. With
the falling T_DETECT in place of one rising one the expression gives
2.003 ns at tt, still 0.27 ns short of the simulated cycle without wires.
The rest is not accounted for here. The fast detector falls 57 ps sooner
than it rises at tt, so the expression fits it better, and PS0 with it is
4.4 % (tt) and 5.6 % (ss) faster than with the drawn detector.

The cycle was read a second way from the same run's waveform. At tt with
wires D(11) rose for the first token at 24.6259 ns and for the 64th at
180.144 ns, so the cycle is (180.144 - 24.6259) / 63 = 2.4685 ns, equal to
``cycle_ns`` from the environment's log. tests/test_fifo_post.py holds the
two within 1 % on the log of the c2d4302 run at tt,
tests/cases/fifo_env_ps0_tt.txt.

4. Environment
==============

Both ends are the Verilog module benches/fifo_env.v, co-simulated through
``d_cosim`` and Icarus Verilog. Each end event is timed from the event that
causes it by the delay that a real stage would give, from section 2, as the
following table lists.

================================  ===================================
Event                             Intended delay
================================  ===================================
Left token after D(1) falls       T_EVAL from PC
Left spacer after D(1) rises      T_PRECH
D(11) rises after the last rail   T_EVAL + T_DETECT, rising
D(12) rises after D(11)           T_EVAL
D(11) falls after D(12) rises     T_PRECH + T_DETECT, falling
D(12) falls after D(12) rises     T_EVAL + T_PRECH + T_DETECT, falling
================================  ===================================

Every bridge's delay is set. The analog-to-digital bridges switch at half
VDD after 1 ps. ``d_cosim`` adds 50 ps, the transient step limit, because a
shorter delay made it cut the analog step back past an output that Icarus
had already made. The digital-to-analog bridges ramp over the measured
20 to 80 % time divided by 0.6, the mean of rise and fall. The environment
takes these out of each delay that starts at a sensed net. D(11) and D(12)
pass a 1 ps inverter before their bridge, so that they read high in the
operating point. Both stay high while RESET is high and fall T_DETECT
(falling) after it falls. That is later than a set root would fall, and
only delays the first token. After the first wrong or illegal word the left
end sends no more tokens, so that a failing run falls quiet and costs less
than a passing one.

The deck starts with both rails of every bit of stages 1 to 9 high, and only
RESET clears them before release. Without that spoiled start, ngspice's
operating point alone left every stage clean, and a FIFO whose RESET was held
low carried its tokens unharmed.

ngspice lowercases every path on a model line, the compiled environment's and
the plusargs' alike, so a deck that named them under the project's root failed
in any clone whose path holds capitals. The deck's control section therefore
links the compiled environment and the token file into the run folder before
the analysis starts, and the model line names only the links. Without the
compiled environment the run stops at once, because ngspice would otherwise
carry on with a warning and no environment. tests/test_fifo_env_run.py runs
the environment of both decks at both corners for 2 ns from a root named
hbB.

The effective delays read from the waveform around the first token are
listed in the following table (the runs with wires of section 3).

====================================  ===========  ===========  ===========  ===========
Event                                 tt intended  tt read      ss intended  ss read
====================================  ===========  ===========  ===========  ===========
Left token after D(1) falls, ps       297.9        330.8        448.5        485.0
Left spacer after D(1) rises, ps      216.2        218.7        336.1        355.5
D(11) rises after the last rail, ps   690.9        705.1        1048.8       1062.8
D(12) rises after D(11), ps           172.4        172.0        264.7        265.0
D(11) falls after D(12) rises, ps     967.4        967.0        1532.8       1533.0
D(12) falls after D(12) rises, ps     1139.7       1140.0       1797.5       1798.0
====================================  ===========  ===========  ===========  ===========

Outputs timed from other outputs land within 1 ps of the intended delay,
which the environment rounds to whole ps. Delays that start at a sensed net
come out 2 to 37 ps late, because the bridges' outputs follow the 50 ps step
limit and the left word's wires lie between the bridge and the gates. At a 15 ps limit the same delays at tt came out 1 to 7 ps late
(section 5). Beyond the rounding, no end event comes sooner than a real
stage would make it.

Whether the environment sets the cycle was tried once outside CI. Every end
delay was made 10 % shorter (``python3 -m zolp.fifo --end-scale 0.9``) and
the FIFO with wires run again at both corners. The results are listed in
the following table (``signoff sim`` of 2026-12-20 with a scratch
configuration, runs in build/signoff/scaled.sim.fifo_ps0, deck
build/scratch/scaled/fifo_ps0.sp).

======  ============  ==================  ========
Corner  ``cycle_ns``  End delays -10 %    Change
======  ============  ==================  ========
tt      2.4685        2.4706              +0.09 %
ss      3.8018        3.8017              -0.00 %
======  ============  ==================  ========

Both changes lie within the 1 % of the architecture's section 4.3, so the
environment does not set the PS0 cycle. The same trial without wires, on
the deck of c2d4302, gave -0.16 % at tt and -0.25 % at ss.

5. Simulation settings
======================

The token runs use KLU, a 50 ps step limit and ngspice's default tolerances.
Every node has 1 Tohm to ground (``rshunt``), 3.3 pA at VDD against keepers
of microamps, so that a gate left floating by a layout fault still has an
operating point.

ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, and the
configuration's ``set xtrtol=7`` keeps the default, as every other bench
runs. Two trials at tt over the first tokens measured what both choices cost,
as the following table lists (``signoff sim`` of 2026-12-20 with scratch
configurations in build/scratch, whose run folders were not kept). Each ran
36 ns, of which 20.7 ns are reset, on the deck before its spoiled start and
``rshunt`` were added.

==============================  =====================  ===============
Setting                         Cycle, first 5 tokens  Analysis time
==============================  =====================  ===============
trtol 7, step limit 50 ps       2.245 ns               110 s
trtol 7, step limit 15 ps       2.207 ns               212 s
==============================  =====================  ===============

An earlier trial of the same day, with estimated end delays and before the
environment of section 4, compared trtol 1 with trtol 7 at a 50 ps step
limit (scratch configurations, run folders not kept). Over four
tokens at tt it read 2.207 ns against 2.238 ns, 1.4 % apart, and took 142 s
against 87 s.

The 50 ps step limit reads the cycle 1.7 % longer than 15 ps and halves the
run time. Both run times matter to CI's budget of 60 minutes, so the token
rows run at 50 ps and trtol 7, and ``cycle_ns`` carries that bias. The token
rows themselves judge order and count, which neither setting changes.

6. Area
=======

The area per bit-stage of each style is one stage's cell area by the
placement areas of the LEF, divided by its 4 bits. A stage counts its four
gates, four OR2s, its two first-level C-elements, its root, its two ties
and, in the lookahead styles, the ``zolp_nand3_1`` and ``zolp_dly4_1`` of
its EVALB. The FIFO's RESET buffer and RESETB inverter
count a tenth to each stage. The block's output buffers are its interface
and count to none. Each figure is a locked goal of the specification, a
formula over the cells' ``area_um2`` figures, and signoff's goals check
judges it against the target of the architecture's section 5.

The figures of the goals check are listed beside their targets in the
following table (signoff run of 2026-12-20 on d9cc043, report
build/signoff/zolp/report.json). The last column is the kit's latch-based
bit-stage doing the same work, one ``sg13g2_dlhq_1`` (8.16 x 3.78 um) and
one ``sg13g2_and2_1`` (2.40 x 3.78 um) by the kit's LEF, for context only.
Those are thin-oxide 1.2 V cells on a 3.78 um row.

=====  ========================  ============  ====================
Style  Area per bit-stage, um2   Target, um2   Kit latch stage, um2
=====  ========================  ============  ====================
PS0    89.934                    95            39.92
LP3/1  97.978                    100           39.92
LP2/2  95.377                    97            39.92
LP2/1  103.42                    102           39.92
=====  ========================  ============  ====================

LP2/1 is 1.42 um2 over its target, and its goal stands on signoff/pending.
The early-done styles end their detector in a ``zolp_ac2_1`` of 25 sites in
place of a ``zolp_c2s_1`` of 16, which adds 5.44 um2 per bit-stage. The
lookahead twin with its NAND2 and its share of the RESETB inverter adds
8.04 um2 more.

The locked formulas of PS0, LP3/1 and LP2/1 count the stages before the
spacer-capture fix of section 7.2, with the detector of ``zolp_c2_1`` and
``zolp_c2s_1`` and a ``zolp_nand2_1`` for EVALB. The fix adds a
``zolp_nand3_1`` of 7 sites and a ``zolp_dly4_1`` of 10 in place of the
NAND2 of 5 in the lookahead styles, and C-elements three sites wider,
``zolp_c2_2`` of 12 and ``zolp_c2s_2`` of 19, in PS0, LP3/1 and LP2/1
(section 7.4 gives PS0's reason). The stages as built are listed in the
following table (``python3 -m zolp.area`` on the LEF of this revision).

=====  ========================  ============  ================================
Style  Area per bit-stage, um2   Target, um2   Over the locked formula, um2
=====  ========================  ============  ================================
PS0    95.377                    95            5.443
LP3/1  110.678                   100           12.700
LP2/1  114.307                   102           10.887
=====  ========================  ============  ================================

All three miss their targets and stand on signoff/pending.
tests/test_area.py lists the locked formulas' old counts as a miss until
the lock follows, and the floors of LP3/1 and LP2/1 above their targets as
another.

tests/test_area.py holds every count of the four locked formulas to the
stage that the FIFO generator builds, so a change of a stage's composition
fails the test until the lock follows, as it now does for LP3/1 and LP2/1. It also evaluates each formula over
the committed LEF sizes against ``python3 -m zolp.area``, which gives the
same four figures, and checks the PS0 figure by a hand sum of the LEF
widths.

The routed block ``zolp_fifos`` has a core of
29,200 um2. Its logic cells take 17,365 um2 of it (59.5 %), and with the
taps 19,034 um2 (65.2 %), by ``make block`` of 2026-12-21 on a166267.

7. LP3/1 FIFO
=============

The LP3/1 FIFO runs on the same deck as PS0, with the lookahead ends of the
architecture's section 4.3 and the routed block's wires. As first built,
with EVALB from a ``zolp_nand2_1`` and the detectors of PS0, it did not
carry its tokens. At tt it delivered tokens 0 and 1 and then token 1 again,
and the left end stopped sending (``signoff sim`` of 2026-12-20 with scratch
configurations, runs in build/signoff/lp31.sim.fifo_lp31 and, for the
waveforms of the first 30 ns, build/signoff/lp31w.sim.lp31_waves).

The waveforms show the cause. D(1) to D(9) rose for token 0 and never fell
again. In LP3/1 a stage's outputs hold the spacer only from the end of its
precharge to its early evaluation, about T_EVAL + a NAND2 + T_EVAL from
EVALB - T_PRECH. At stage 1 the first-level ``zolp_c2_1`` saw it, low from
23.562 to 23.862 ns, 300 ps, but the root ``zolp_c2s_1`` never fell. The
detector's root thus misses the spacer, D(N) never announces the next
token, and the stages before it evaluate a word twice. The gate-level run
of the Verilog models stalls for the same reason.

The root alone was then driven with both inputs low for a given time, with
120 ps ramps and one ``zolp_inv_1`` as its load. Its lowest Q over VDD is
listed in the following table (``signoff sim`` of 2026-12-20 with a scratch
configuration, runs in build/signoff/rootpulse.sim.rootpulse).

==========  =================  =================
Low time    Q over VDD, tt     Q over VDD, ss
==========  =================  =================
150 ps      0.75               0.95
200 ps      0.36               0.92
250 ps      0.02               0.86
300 ps      -0.03              0.73
400 ps      -0.04              0.23
500 ps      -0.04              -0.02
==========  =================  =================

The root needs both halves low for about 250 ps at tt and 500 ps at ss,
while the FIFO gives each half about 300 ps at tt. One trial delayed EVALB
by two ``zolp_inv_1`` after each NAND2. The halves then stayed low for about
350 ps, and D(6) to D(8) fell once, but D(1) to D(5) still did not (run in
build/signoff/lp31d.sim.lp31_delay). The fix chosen in section 7.2 both
delays EVALB's falling edge alone and speeds up the detector's fall.

7.1 Spacer capture of the detectors
-----------------------------------

benches/detector_capture.sp drives one stage's LP3/1 detector, four
``zolp_or2_1``, two ``zolp_c2_2`` and the root ``zolp_c2s_2``, at its rails
with the output rail's ramps of section 2. Its loads are those of the LP3/1
FIFO. D(N) drives the PC pins of four ``zolp_dand2la_1`` and the
``zolp_dly4_1`` and ``zolp_nand3_1`` of EVALB(N-2), and each net carries
the greatest routed wire of its kind over the block's ten stages,
3.07 fF on an OR2 output, 2.77 fF on a first-level output and 13.53 fF on
D(N). The LP2/1 first level, the four OR2 and the two ``zolp_c2_2`` with a
``zolp_ac2_1`` as their load and LP2/1's wires, is a second circuit of the
same deck.

Word 0101 falls, and word 1010 rises a spacer later, measured at 50 % from
the last rail falling to the first rail rising. The capture time is the
least spacer after which the output falls below 10 % of VDD, both outputs
for the first level. Twelve halvings of 0 to 2.5 ns find it to 0.61 ps. The
shrink is the spacer less the output's low time at a spacer of 5 ns,
positive where the detector shortens the spacer. T_DETECT runs from the
rails to the output at 50 %.

The figures are listed in the following table (``python3 -m zolp.fifo
--capture`` of 2026-12-21 on the cells of this revision, which runs
``signoff sim signoff/zolp.toml detector_capture`` at both corners, runs in
build/signoff/zolp.sim.detector_capture, and wrote
benches/detector_capture.toml).

======================  =========  =========  ===========  ===========
Figure                  LP3/1 tt   LP3/1 ss   LP2/1 tt     LP2/1 ss
======================  =========  =========  ===========  ===========
Capture time, ps        472.4      726.3      164.8        252.1
Shrink, ps              -110.5     -157.7     -34.8        -48.0
T_DETECT rising, ps     796.4      1206.4     327.7        499.5
T_DETECT falling, ps    694.4      1069.2     301.0        462.4
======================  =========  =========  ===========  ===========

The detector of PS0's cells, ``zolp_c2_1`` and ``zolp_c2s_1`` with a
``zolp_nand2_1`` on D(N), gave the figures of the following table in the
same bench (``python3 -m zolp.fifo --capture`` of 2026-12-21 on 52af8ce).

======================  =========  =========  ===========  ===========
Figure                  LP3/1 tt   LP3/1 ss   LP2/1 tt     LP2/1 ss
======================  =========  =========  ===========  ===========
Capture time, ps        705.6      1127.3     242.3        391.9
Shrink, ps              196.1      356.5      79.3         145.2
T_DETECT rising, ps     676.6      1020.0     288.0        436.8
T_DETECT falling, ps    875.6      1388.2     370.3        585.6
======================  =========  =========  ===========  ===========

The two-finger drive thus captures a spacer 33 % (tt) and 36 % (ss) shorter
and turns the shrink negative, at a rising T_DETECT 120 ps (tt) and 186 ps
(ss) longer, with the heavier wire on D(N) of the block that places it. The schematic trials of the architecture's section 4.7 gave
the drawn detector a capture time of 650 ps at tt and over 1000 ps at ss, a
shrink of 201 and 354 ps and a rising T_DETECT of 706 and 1072 ps, with
100 ps ramps, round loads and no layout parasitics. The rising T_DETECT of
the drawn detector in this bench is 158 ps (tt) and 236 ps (ss) longer than
section 2's, whose bench loads D(N) with four PC pins and no wire and lets
three bits arrive early. This difference was not split between its causes.

The same deck holds the root alone with D(N)'s load, both inputs low for a
given time at the rails' ramps, searched in the same way. In the run of
this revision ``zolp_c2s_2`` needs 511.5 ps at tt and 783.7 ps at ss. With
the first level's shrink added, 476.6 and 735.7 ps, this lies 0.9 % (tt)
and 1.3 % (ss) above the detector's capture time. In the run on 52af8ce
``zolp_c2s_1`` needed 611.6 and 961.9 ps, whose sums lay 2.1 % and 1.8 %
below. tests/test_detector_capture.py repeats the tt run, holds this sum
within 20 % of the capture time and the committed table within 2 % of the
run.

7.2 Choice of the fix
---------------------

Each candidate of the architecture's section 4.7 was tried at schematic
level first, in the LP3/1 token deck of 3871082 with the routed block's
wires and the trial cells as subcircuits (``signoff sim --schematic`` of
2026-12-21 with scratch configurations, run folders outside the
repository, not kept with it). The delay cells were chains of minimum inverters
(0.30/0.45 um NMOS, 0.30/0.40 um PMOS), the NAND3 had the NAND2's sizes
with a third series NMOS, and the drive doubled the series PMOS of the
first-level C-elements and the root. The environment's stages 0 and 11 took
the same delay on their EVALB. Each ratio is taken against the capture time
of that candidate's own detector from the same trial cells.

The results are listed in the following table. Areas are those of the
drawn cells where they exist, and for the chains of six to ten inverters
the width that the delay cell's generator gives them.

=========  ======================  ==========  ============  ==============  ===============  =============  ===========
Candidate  Change                  Tokens      Cycle, ns     Least ratio     Takeover, ps     Window, ps     um2 per
                                   tt / ss     tt / ss       tt / ss         tt / ss          tt / ss        bit-stage
=========  ======================  ==========  ============  ==============  ===============  =============  ===========
A4         NAND3, four inverters   64 / 64     2.055 / 3.131 0.963 / 0.939   142.8 / 242.7    183.6 / 308.5  105.24
A6         NAND3, six inverters    64 / 64     2.166 / 3.299 1.100 / 1.067   141.0 / 237.9    284.7 / 472.4  107.66
A8         NAND3, eight inverters  64 / 64     2.274 / 3.463 1.236 / 1.199   134.1 / 229.6    407.8 / 634.5  110.68
A10        NAND3, ten inverters    64 / 64     2.383 / 3.627 1.381 / 1.333   116.7 / 205.5    506.5 / 787.6  113.10
B          two-finger drive        2 / 2       stalls        none            none             none           103.42
C2         drive, two inverters    22 / 64     stalls at tt  1.360 at ss     267.7 at ss      -41.2 at ss    not drawn
C4         drive, four inverters   64 / 64     2.149 / 3.281 1.568 / 1.569   170.5 / 243.6    82.2 / 151.9   110.68
=========  ======================  ==========  ============  ==============  ===============  =============  ===========

Every least ratio and window lies at stage 9, where the spacer comes from
the right end's D(11). B delivered token 0 twice at both corners, as the
review's trial had at tt. C2 repeated tokens at tt after 22 and its window
was negative at ss. Of the candidates that pass every row, A10 and C4, C4
has the shorter cycle at ss by 9.5 %, so section 4.7's rule takes C4 and
the area does not enter. A4 run once more without the delay in the
environment's stages 0 and 11 read ratios within 0.02 of the table's.

The detectors of the same trial cells, measured with the capture bench at
schematic level, are listed in the following table.

===========================  ===============  ===============  ===================
Detector                     Capture, ps      Shrink, ps       T_DETECT rising, ps
                             tt / ss          tt / ss          tt / ss
===========================  ===============  ===============  ===================
As drawn, NAND3 load         737.3 / 1161.5   182.7 / 324.9    715.3 / 1063.8
Two-finger drive             441.3 / 672.0    -106.5 / -154.3  788.5 / 1187.3
Two-finger drive, NAND3      456.5 / 694.6    -101.1 / -147.7  789.5 / 1188.2
===========================  ===============  ===============  ===================

7.3 LP3/1 with the fix
----------------------

The LP3/1 FIFO with the fix of section 7.2 carries the 64 tokens in order
at both corners, on the extracted cells with the routed block's wires. Its
figures are listed in the following table (``signoff run
signoff/zolp.toml`` of 2026-12-21 on a166267, runs in
build/signoff/zolp/spec/fifo_lp31). Each margin is the least over every
stage, bit and token, with the stage and token that set it.

==================================  ===================  ===================
Figure                              tt                   ss
==================================  ===================  ===================
Tokens delivered, in order          64, 64               64, 64
``cycle_ns``                        2.1147               3.2304
PS0 ``cycle_ns``, same run          2.3607               3.5877
Expression 3 T_EVAL + T_DETECT, ns  1.115                1.702
Takeover margin, ps                 96.1, stage 9, 38    166.5, stage 9, 48
Precharge window, ps                205.0, stage 9, 31   307.4, stage 9, 42
Spacer-capture ratio                1.554, stage 1, 0    1.525, stage 1, 0
Least spacer, ps                    734.2                1107.5
==================================  ===================  ===================

LP3/1 runs 10.4 % (tt) and 10.0 % (ss) faster than PS0 with the same
detector. Its cycle lies 1.90 times over the reference's expression with
section 2's delays. The enable delay sits in the loop and accounts for
about 0.53 ns of that at tt, ``zolp_dly4_1`` rising and ``zolp_nand3_1``
falling at their loads (the hand check below), and the rest is not
assigned here. The spacer is least at stage 1 for the first token, where
the left end's spacer arrives. The same deck on the block before PS0 took
the fast detector (``signoff sim`` of 2026-12-21, run folder outside the
repository) gave ``cycle_ns`` 2.0829 and 3.1786 ns, within 1.6 % of these.
The gate-level run of the Verilog models in tests/test_fifo_gate.py, which
stalled after two tokens before the fix, now carries the 64 tokens too.
Its least takeover and window differed by up to 138 ps, at the same stage
9, so the margins follow the block's placement closely.

The least takeover and precharge window were checked by hand from the
same runs' waveforms. EVALB(9) rises a NAND3 rise after D(11) falls, and
falls a delay-cell rise and a NAND3 fall after D(11) rises. D(11) was read
at stage 10's PC pins and X at 90 % from the twin, and each cell's delay
was taken from the committed Liberty at the slew read from the waveform and
the load of the net in the block's SPEF with its pins. The results are
listed in the following table.

====================  ==========  ==========  ==========  ==========
Margin                Post, tt    Hand, tt    Post, ss    Hand, ss
====================  ==========  ==========  ==========  ==========
Takeover, ps          96.1        117.2       166.5       198.0
Precharge window, ps  205.0       219.9       307.4       338.1
====================  ==========  ==========  ==========  ==========

The hand figures lie 15 to 32 ps above the post-processing's. They take
each net as one lumped load and read D(11) at another pin of its net than
the NAND3's. Half or twice either margin would lie at least 69 ps from its
hand figure.

7.4 PS0 with the fast detector
------------------------------

The architecture's section 4.7 keeps PS0 on the drawn detector unless the
fast one shortens its cycle at ss by more than 3 %. One run outside CI
tried it. The PS0 token deck with the routed block's wires had its
``zolp_c2_1`` and ``zolp_c2s_1`` replaced by ``zolp_c2_2`` and
``zolp_c2s_2`` and ran on the extracted cells at ss (``signoff sim`` of
2026-12-21 with a scratch configuration, deck
build/scratch/drive/fifo_ps0.sp written from the block that placed the
drawn detector, run folder outside the repository). It carried the 64
tokens in order with a ``cycle_ns`` of 3.6057 ns, against 3.8018 ns with
the drawn detector in the CI run of 3871082, 5.2 % shorter. The fast
detector falls 360 ps sooner at ss and rises 124 ps later (section 2), and
PS0's loop holds one detection of each edge. PS0 therefore takes the fast
detector too, at 5.443 um2 per bit-stage (section 6). LP2/2, whose
detector sits before its gates and ends in ``zolp_ac2_1``, keeps
``zolp_c2_1`` until its own run decides.

8. Not yet run
==============

The LP2/2 and LP2/1 token runs are not built. The LP3/1 ends take the
end delays of section 2, measured on a PS0 stage whose detector has the
same cells as LP3/1's but whose D(N) carries no NAND3 or delay cell. The
environment-influence run of section 4 has not been repeated for LP3/1 or
for PS0 with the fast detector, and the PS0 cycle of section 3 and the
effective delays of section 4 are those of the drawn detector. The ss
wires are the nominal ones, for the reason that section 5 of the
datasheet of zolp_fifos gives. The comparison at reltol 1e-4 of the
architecture's section 9 has not been run.
