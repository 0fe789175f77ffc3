====================================
zolp timing study of the FIFO styles
====================================

1. Scope
========

The study compares the cycle time of Williams' PS0 pipeline with the
lookahead styles of Singh and Nowick (LP3/1, LP2/2, LP2/1), each built as a
4-bit, 10-stage FIFO of zolp cells, as the architecture's sections 4.1 to 4.5
define them. This revision holds the PS0 row. The lookahead rows, the
asymmetric C-element's delays, the routed block's wires and the area study
are not yet built and stand on signoff/pending.

Every figure below comes from ngspice on the netlists that ``signoff
extract`` writes from the drawn cells, with no wire between cells. The
corners are tt (mos_tt, 3.3 V, 27 C) and ss (mos_ss, 3.0 V, 125 C).

2. Stage delays
===============

The stage delays are measured by benches/timing_ps0.sp on one PS0 stage with
the loads that it sees in the FIFO. A gate's B pins are driven by the
previous stage's gate, its outputs load the next stage's B pin and its own
OR2, and D(N) drives the four PC pins of stage N-1. T_EVAL runs from the last
input rail rising to the output rail rising with the gate already
evaluating. T_EVAL from PC runs from PC falling with the inputs already high.
T_PRECH runs from PC rising to the output falling. T_DETECT runs from the
last output rail to D(N), through the OR2, a ``zolp_c2_1`` and the root
``zolp_c2s_1``. All are taken at 50 % of VDD.

The delays are listed in the following table (``signoff sim signoff/zolp.toml
timing_ps0`` of 2026-12-20, runs in build/signoff/zolp.sim.timing_ps0).

======================  =========  =========
Delay                   tt, ps     ss, ps
======================  =========  =========
T_EVAL                  172.4      264.7
T_EVAL from PC          297.9      448.5
T_PRECH                 216.2      336.1
T_DETECT, rising        518.5      784.0
T_DETECT, falling       751.2      1196.7
======================  =========  =========

At tt a hand sum of the Liberty arcs at the bench's slews and loads gives
176.4 ps for T_EVAL and 533.4 ps for T_DETECT (rising).
tests/test_timing_ps0.py repeats the tt run and holds both within 30 ps and
60 ps of the hand figures.

The same run gives the output rail's and D(N)'s edges, which set the
environment's output ramps (section 4). They are listed in the following
table as 20 to 80 % times.

======================  =========  =========
Edge                    tt, ps     ss, ps
======================  =========  =========
Output rail, rising     88.2       133.2
Output rail, falling    58.6       85.1
D(N), rising            205.4      310.5
D(N), falling           192.7      290.9
======================  =========  =========

3. Cycle time
=============

The PS0 FIFO carries the 64 tokens of tests/cases/fifo_tokens.hex from a left
end acting as stage 0 to a right end acting as stages 11 and 12. Its
``cycle_ns`` is the mean spacing of the words at the right end, from the
first token to the last. RESET is released after 30 stage delays of
T_EVAL + T_DETECT, and each run stops after the release, a fill of 10 stage
delays and 64 x 1.3 expected cycles from benches/fifo_cycles.toml, so a
FIFO that stalls runs no longer than one that passes. The simulated cycle
is listed beside the
reference's expression, 3 T_EVAL + 2 T_DETECT + T_PRECH, in the following
table (``signoff sim signoff/zolp.toml fifo_ps0`` of 2026-12-20, runs in
build/signoff/zolp.sim.fifo_ps0).

=====  ======  ============  ==============  ==========================
Style  Corner  ``cycle_ns``  Expression, ns  Simulated over expression
=====  ======  ============  ==============  ==========================
PS0    tt      2.2323        1.770           1.26
PS0    ss      3.4292        2.698           1.27
=====  ======  ============  ==============  ==========================

The simulated cycle is about a quarter longer than the expression. The
expression counts the rising T_DETECT twice, but one of the two detections
in PS0's loop is a fall, which is 233 ps slower at tt. With the falling
T_DETECT in place of one rising one the expression gives 2.003 ns at tt,
still 0.23 ns short of the simulated cycle. The rest is not accounted for
here.

The cycle was read a second way from the same run's waveform. At tt D(11)
rose for the first token at 24.2079 ns and for the 64th at 164.844 ns, so
the cycle is (164.844 - 24.2079) / 63 = 2.2323 ns, equal to ``cycle_ns``
from the environment's log. tests/test_fifo_post.py holds the two within
1 % on that run's log, tests/cases/fifo_env_ps0_tt.txt.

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

The effective delays read from the waveform around the first token are
listed in the following table (same run as section 3).

====================================  ===========  ===========  ===========  ===========
Event                                 tt intended  tt read      ss intended  ss read
====================================  ===========  ===========  ===========  ===========
Left token after D(1) falls, ps       297.9        299.4        448.5        492.9
Left spacer after D(1) rises, ps      216.2        243.0        336.1        373.0
D(11) rises after the last rail, ps   690.9        710.5        1048.8       1094.8
D(12) rises after D(11), ps           172.4        172.0        264.7        265.0
D(11) falls after D(12) rises, ps     967.4        967.0        1532.8       1533.0
D(12) falls after D(12) rises, ps     1139.7       1140.0       1797.5       1798.0
====================================  ===========  ===========  ===========  ===========

Outputs timed from other outputs land within 1 ps of the intended delay,
which the environment rounds to whole ps. Delays that start at a sensed net
come out 2 to 46 ps late, because the bridges' outputs follow the 50 ps step
limit. At a 15 ps limit the same delays at tt came out 1 to 7 ps late
(section 5). Beyond the rounding, no end event comes sooner than a real
stage would make it.

Whether the environment sets the cycle was tried once outside CI. Every end
delay was made 10 % shorter (``python3 -m zolp.fifo --end-scale 0.9``) and
the FIFO run again at both corners. The results are listed in the
following table (``signoff sim`` of 2026-12-20, runs in
build/signoff/scaled.sim.fifo_ps0, deck build/scratch/scaled/fifo_ps0.sp).

======  ============  ==================  ========
Corner  ``cycle_ns``  End delays -10 %    Change
======  ============  ==================  ========
tt      2.2323        2.2288              -0.16 %
ss      3.4292        3.4207              -0.25 %
======  ============  ==================  ========

Both changes lie within the 1 % of the architecture's section 4.3, so the
environment does not set the PS0 cycle.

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

6. Not yet run
==============

The lookahead FIFOs, their margins and their rows of this study are not
built. No run here carries the routed block's wires. The comparison at
reltol 1e-4 of the architecture's section 9 has not been run.
