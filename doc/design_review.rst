=====================================
zolp design review and its coverage
=====================================

1. Findings of the design review
================================

The design review of the architecture found nine faults in the plan, R1 to
R9, and the plan was fixed before any cell was drawn. This section lists each
finding with the test or run that covers it. The library grows in the steps
of the architecture, section 1, which are listed in the following table.

====  ==============================================================
Step  Content
====  ==============================================================
1     row template, row cells and ``zolp_dand2_1``, drawn
2     characterisation, Liberty, Verilog, datasheets, routed block
3     lookahead twin ``zolp_dand2la_1``
4     completion parts ``zolp_or2_1``, ``zolp_c2_1``, ``zolp_ac2_1``
5     the four FIFOs and the timing and area study
====  ==============================================================

Step 1 has built the drawn cells, which ``signoff run`` checks by drc,
abutment, lvs, pex, lef and original. It has also built the two LVS faults of
``zolp_dand2_1`` (the evaluation foot's gate cut and the keeper drain's only
contact removed), the area floor test tests/test_area.py and the Icarus test
of the gate's Verilog model, tests/test_verilog.py. Step 2 has built the
Liberty files at tt and ss, the Verilog models with their specify delays, the
datasheets, the ``keeper_hold`` bench and the routed block ``zolp_rowtest``,
which step 5 has retired.
Steps 3 and 4 have built the lookahead twin and the completion parts with
the same views, the twin's early-path bench, the C-elements' start-up bench
and the precharge-window budget of section 2.4. Step 5 has built the stage
control cells and the PS0 FIFO with its token bench, its Verilog ends, its
stage delays for the timing study and its gate-level test. It has then built
the routed block ``zolp_fifos`` of all four FIFOs, whose extracted wires the
PS0 token deck carries, the ends of every style, the gate-level tests of all
four FIFOs and the area figures.

The findings are listed in the following table. The last column marks each
item that exists now as built, and each other item with the step that brings
it.

.. list-table::
   :header-rows: 1
   :widths: 4 9 8 29 25 25

   * - Id
     - Kind
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - R1
     - operation, limits
     - serious
     - Nothing fixed the state at power-up. A one-rail trial at tt settled
       with Z at 1 and PC low, so both rails of a bit could read 1 and the
       right end would see an illegal word before any token. At ss the rail
       settled near mid-rail. An asymmetric
       C-element that starts at 1 deadlocks LP2/2. A bench ``.ic`` would hide
       a layout fault.
     - RESET is held high from t = 0 and merged into every PC by one
       ``zolp_or2_1``, so the operating point is unique (the architecture,
       section 4.2). Its area is counted.
     - Built. The rows ``c2_startup_q`` and ``ac2_startup_q`` hold both
       C-elements at Q = 0 after power-up with their inputs low (PC high for
       ``zolp_ac2_1``), at both corners. The PS0 token bench prints
       ``phantom_tokens``, which the row ``ps0_phantom`` holds at 0, and
       stage 10's highest output rail before release over VDD, at both
       corners. It does not print X. With RESET low, ngspice's operating
       point alone left every stage clean and the FIFO carried its tokens,
       also from a 2 ns supply ramp, so the bench starts with both rails of
       every bit of stages 1 to 9 high and only RESET clears them. The
       patch that holds RESET low (tests/faults/reset_low.patch) then fails
       ``ps0_errors``. Step 5. The same for the lookahead FIFOs.
   * - R2
     - operation
     - serious
     - The left end sent the next token only after D(1) fell, as in PS0.
       In LP3/1 that left the environment about 300 ps plus d slower than a
       stage at tt, so LP3/1 would measure near the PS0 cycle time.
     - Each end keeps the style's own protocol, the left end as stage 0 and
       the right end as stages 11 and 12 (the architecture, section 4.3).
     - Step 5. ``cycle_ns`` stays within 1 % when the end delays are
       shortened slightly, and the environment flag reads 0. Section 2.1
       replaces the plan's run at 2d.
   * - R3
     - limits
     - serious
     - A single short end delay d gave stage 10 a precharge window of d
       plus one inverter, less than T_PRECH at ss, and stage 9 a takeover
       margin near -0.4 ns at d = 0.15 ns. Stage 10's own margin read d and
       hid both.
     - No end event comes sooner than a real stage would make it at that
       corner (the architecture, section 4.3). A precharge-window margin is
       measured at every stage (section 4.6).
     - Step 5. At ss with the end delays just under their bounds, the
       precharge-window rows (``lp31_precharge_window``,
       ``lp21_precharge_window``) and the token rows fail, and at the stated
       delays they pass. Section 2.1 restates the right end's bound.
   * - R4
     - limits
     - serious
     - In LP2/2 and LP2/1 a stage is enabled again about 0.43 to 0.55 ns
       after its done rises, while its input-side OR2s and C-elements fall
       only 0.59 to 0.69 ns after. The asymmetric C-element still sees the
       old word, the done rises again, and stage N-1 precharges over its
       next token.
     - An input-reset margin is measured at every stage and must be
       positive. If the drawn cells confirm a negative margin, the design
       changes and its cycle cost is reported (the architecture,
       section 4.6).
     - Step 5. The rows ``lp22_input_reset`` and ``lp21_input_reset`` at
       both corners, beside a hand calculation from the measured stage
       delays. The margin takes the sign of section 2.2.
   * - R5
     - limits
     - moderate
     - With the foot's gate cut no token arrives. On the empty log the
       order and error counts read as passes, and ``cycle_ns`` has fewer
       than two tokens, so the script crashes (no catch) or passes.
     - ``tokens_delivered`` (at least 64) is printed, ``cycle_ns`` only from
       two tokens or more, and its row fails when it is absent (the
       architecture, section 4.4).
     - Built. The foot's patch fails lvs in the faults of ``signoff run``.
       tests/test_fifo_post.py runs the post-processing on an empty log, 63
       tokens, two swapped tokens, an extra token, a truncated line and a
       phantom word, among others. A second entry of the same patch fails
       the row ``ps0_delivered`` on ``tokens_delivered`` = 0 with no script
       error.
   * - R6
     - limits
     - moderate
     - The gate's Liberty and Verilog functions were combinational. In a
       pipeline Z1 stays at 1 for about 0.8 ns after B1 returns to 0 with PC
       low, so gate-level simulation and OpenSTA saw the output fall a phase
       early.
     - The Verilog model holds each rail as the keeper does, and Liberty
       uses a statetable where the logic check of ``signoff`` accepts it
       (the architecture, section 3.2). The ``precharge`` and ``legal`` keys
       go in the sign-off configuration.
     - Built. tests/test_verilog.py runs the model through precharge,
       evaluate, the spacer with PC low and precharge again. The Liberty
       files describe ``zolp_dand2_1`` with a statetable, which the logic
       check of ``signoff`` accepts at both corners. The ``keeper_hold`` row
       (benches/keeper_hold.sp) drops B1 during evaluate and holds Z1 at
       VDD for 1 us, over three times the longest FIFO run at ss, at both
       corners. tests/test_fifo_gate.py carries the 64 tokens in order
       through all four FIFOs in gate-level Icarus runs of the models with
       their specify delays, between the token bench's own ends. The LP3/1
       run stalled after two tokens until the spacer-capture fix of
       section 4, because the C-element models swallowed the 320 ps spacer
       that its early evaluation left.
   * - R7
     - budgets
     - serious
     - The plan's 220 core-minutes took 110 minutes on 2 cores, against the
       60 that CI must keep. Stopping at the first missed token shortened
       only the runs that fail.
     - The budget is set for 2 cores. Runs stop at 64 x 1.3 cycles plus
       fill, use KLU and a step limit chosen by comparing results at 50 ps
       and 15 ps. A miss of 60 minutes is written down with its measured
       time (the architecture, section 9).
     - Built for steps 1 to 4. ``taskset -c 0,1 bash .ci/run`` on a
       clean clone of all 14 cells took 44 min 54 s, 42.2 min of it
       characterisation, with each check's time read from report.json and
       recorded in the README. With the PS0 FIFO, ``bash .ci/run`` on a
       clean clone took 37 min 43 s on 8 cores, each PS0 token run 10 to
       11 minutes, and with the routed block, its wires and the LP3/1 bench
       43 min 48 s (README, section 4). Characterisation by arc from rest
       states then cut the run of 0023635 to 24 min 37 s, with 28.2
       core-minutes of characterisation. No 2-core run has been made with
       the FIFO benches. Step 5. The LP2/2 and LP2/1 FIFOs.
   * - R8
     - budgets
     - serious
     - The foot fault needs two entries and a spec fault runs at both
       corners, so there are four FIFO fault runs, not two. A stalled run
       has no missed token to stop at and runs its whole window, about
       800 ns at ss, past the 30-minute bench limit. A time-out is no catch.
     - A stalled run stops at the same time as a passing one, every FIFO
       bench sets ``minutes``, and four fault runs are budgeted (the
       architecture, section 9).
     - Built. The two LVS faults of ``zolp_dand2_1`` run in the faults of
       ``signoff run``. In the CI run of c2d4302 the faults check
       caught the foot's second entry by ``ps0_delivered`` (0 tokens) and
       the RESET-low patch by ``ps0_errors``, each corner's run in 212 to
       356 s. Step 5. The same for the fault of the LP2/2 FIFO.
   * - R9
     - budgets
     - serious
     - The first targets of 75 to 85 um2 per bit-stage lay below the
       template's floor. With one 0.96 um gate column per NMOS, PS0 needed
       at least 87.7 um2 per bit-stage before keepers and reset.
     - The targets were restated from the floors as PS0 95, LP3/1 100,
       LP2/2 97 and LP2/1 102 um2 per bit-stage, all overheads counted (the
       architecture, section 5).
     - Built. tests/test_area.py computes each drawn cell's floor from its
       device list and fails if a target lies below it. signoff's goals
       check judges the four locked area goals, each a formula over the
       cells' placement areas, and tests/test_area.py holds every count of
       those formulas to the stage that the FIFO generator builds. Section
       2.3 finds the plan's floor formula short.

2. Second review
================

A second review of the plan worked the six cases below. A verdict of "holds" means that the fault stands against the
plan as written. Each case sets a rule for the part that is not built yet,
and each stands on the pending list under its own row until that part is
built and meets the rule.

The cases are listed in the following table.

====  ==========================================  =============  ==========================  ====  ============================
Case  Title                                       Architecture   Verdict                     Step  Pending row
====  ==========================================  =============  ==========================  ====  ============================
1     right end slower than a real stage          4.3            holds                       5     plan:fifo_environment
2     input-reset margin sign reversed            4.6            holds                       5     plan:input_reset_sign
3     area targets below the floor once keepers   5              holds for the plan's        3, 4  plan:area_targets
      and every NMOS are counted                                 formula, partly fixed in
                                                                 step 1
4     lookahead stages re-enabled before          3.3, 4.1, 4.6  holds as an estimate        3     met, section 3.4
      precharge completes
5     LP2/1 re-enabled by EVALB before the input  4.6            holds                       5     plan:lp21_evalb_race
      rail falls
6     margins checked without the routed          4.4, 4.6, 7    holds                       5     plan:fifo_routed_parasitics
      block's wires
====  ==========================================  =============  ==========================  ====  ============================

2.1 Right end slower than a real stage
--------------------------------------

In a real pipeline the detectors of stages 11 and 12 work in parallel, so
D(12) follows D(11) by one T_EVAL. The right end of the architecture,
section 4.3, makes D(12) lag D(11) by T_EVAL + T_DETECT. That adds one
T_DETECT to the loop through stage 10, so the environment sets the cycle
time, and the run with the end delays doubled can never stay within 1 %.

The case holds for the plan. The right end comes in step 5 and follows this
rule. D(12) lags D(11) by T_EVAL as measured at the corner. The environment's
influence is tested by shortening d slightly, with ``cycle_ns`` within 1 % of
the run at d, and not by doubling d.

The PS0 right end is built to this rule. Its D(12) rises T_EVAL after D(11),
and the run with every end delay 10 % shorter is reported in the timing
study, section 4. The ends of the lookahead styles are not built.

2.2 Input-reset margin sign reversed
------------------------------------

The locked rows ``lp22_input_reset`` and ``lp21_input_reset`` measure the
time from the asymmetric C-element's data input falling to PC falling. A
stage is safe when PC(N) falls after the last data input has fallen, so that
difference must be positive. The formula of the architecture, section 4.6,
has the opposite sign, and a stale word would pass it.

The case holds. The margin is built in step 5 by the following rule, and
must be positive.

::

    margin = t(PC(N) falls) - t(last data input of the stage's zolp_ac2_1 falls)

The estimate of -0.13 ns at tt in the architecture, section 4.6, is
recomputed with this sign before any circuit changes.

2.3 Area targets below the floor once keepers and every NMOS are counted
------------------------------------------------------------------------

The floors per bit-stage in the architecture, section 5, leave out the
longer keepers, about 6.7 um2 per bit. With the keepers and every NMOS
counted by the plan's formula of one 0.96 um gate column per NMOS, the floor
of each style lies above its target.

The case holds for the plan's formula and is partly fixed in step 1.
``zolp_dand2_1`` is drawn with uncontacted gates inside each series stack and
its columns at the least contacted pitch, instead of one 0.96 um column per
NMOS. The area floor test takes its devices from the drawn cells' device
lists.

``zolp_dand2_1`` is 9.60 um wide (20 sites, 48.38 um2), against 10.08 um
(50.80 um2) by the plan's formula (signoff run of 2026-12-19, report
build/signoff/zolp/report.json, figure zolp_dand2_1.area_um2). The floors per
bit-stage that the area floor test computes from the drawn cells and from the
planned device lists of the cells not yet drawn are given in the following
table (tests/test_area.py, run by ``make check`` of 2026-12-19).

=======  ==================  ===================
Style    Floor, um2 per bit  Target, um2 per bit
=======  ==================  ===================
PS0      93.14               95
LP3/1    97.37               100
LP2/2    93.74               97
LP2/1    97.98               102
=======  ==================  ===================

These floors count planned keepers of 0.30/0.60 um in the C-elements and
every NMOS of the twin. They are not the drawn areas, which step 5 measures.

Steps 3 and 4 have since drawn every central cell. The stage areas that the
cells' LEF sizes give (``make`` of 2026-12-20) are listed in the following
table, with the stage's cells as the architecture, section 4.1, lists them
and before any delay on EVALB.

=======  ==================  ===================
Style    Cells, um2 per bit  Target, um2 per bit
=======  ==================  ===================
PS0      89.51               95
LP3/1    96.16               100
LP2/2    91.32               97
LP2/1    97.98               102
=======  ==================  ===================

Every style meets its target on these figures. The EVALB delay that
section 2.4 calls for is not counted yet. Six more ``zolp_inv_1`` per stage
would add 10.9 um2 per bit, which would put LP3/1 and LP2/1 over their
targets.

The area study of step 5 takes these totals from the FIFO netlists with the
EVALB delay counted, so the style totals stay on the pending list until then.

2.4 Lookahead stages re-enabled before precharge completes
----------------------------------------------------------

In LP3/1 and LP2/1 stage N starts to precharge one OR2 delay after D(N+1)
rises. EVALB falls one inverter delay after D(N+2) rises, about one T_EVAL
later, and that enables the stage again (the architecture, sections 3.3 and
4.1). The precharge window is therefore about
T_EVAL + t_inv - t_OR2 - T_PRECH, which is negative with the trial figures of
the architecture, section 9. The precharge-window margin of section 4.6 would
catch this only after the FIFOs are built.

The case holds, and steps 3 and 4 measured it. The bench precharge_window
(benches/precharge_window.sp) drives stage N's PC through ``zolp_or2_1`` as
the reset OR2 and its EVALB through one ``zolp_inv_1`` from the done of a
twin that evaluates one T_EVAL after D(N+1). It measures t(EVALB falls) -
t(X has risen through 90 %) against a copy of stage N whose precharge is left
to finish. All cells are extracted. The figures from signoff sim of
2026-12-20 are given in the following table, with EVALB taken through one,
three, five and seven inverters (the last three from copies of the deck, not
committed).

===========  ============  ============  ======================================
EVALB        Window at tt  Window at ss  Stage N's precharge
===========  ============  ============  ======================================
1 inverter   -185 ps       -292 ps       cut short, X peaks under 1 % of VDD
3 inverters  -102 ps       -168 ps       completes at tt, cut short at ss
5 inverters  -15 ps        -37 ps        completes through the keeper's flip
7 inverters  +73 ps        +94 ps        completes
===========  ============  ============  ======================================

With the single inverter of the plan the precharge is cut short at both
corners, and the stage hands on its old word. EVALB therefore needs about
330 ps more delay at ss than one inverter gives before the locked
precharge-window rows can pass. Six more inverters per stage would cost
43.5 um2 per stage (10.9 um2 per bit), which would put LP3/1 and LP2/1 over
their targets, and they add their delay to the lookahead styles' cycle. A
slower delay element in one cell, such as the matched-delay cell of step 6,
would cost less. The twin itself is drawn as the plan says, because the delay
belongs to the stage's EVALB path, which step 5 builds. The plan has since
taken the reset OR2 off PC and made EVALB with a NAND2 (section 3), and
section 3.4 gives the window of that wiring.

2.5 LP2/1 re-enabled by EVALB before the input rail falls
---------------------------------------------------------

In LP2/1 the gate evaluates as soon as EVALB falls, whatever PC(N) does. The
gate can therefore be enabled while an input rail of the previous word is
still high. The input-reset margin of the architecture, section 4.6, looks
only at PC(N) and does not see this.

The case holds. The LP2/1 bench of step 5 also measures, at every stage and
for every token, t(phi rises at the gate) - t(the gate's last input rail
falls), and this margin must be positive.

2.6 Margins checked without the routed block's wires
----------------------------------------------------

The token, margin and cycle-time runs of the architecture, sections 4.4 and
4.6, use the extracted cells, while the nets between the cells are wires of
the routed block of section 7. The one-sided margins are then measured
without the delay and load of those wires.

The case holds. The FIFO decks of step 5 for the token, margin and
cycle-time runs include the routed block's extracted net parasitics at both
corners.

3. Review of the stage-control change
=====================================

The first drawings of steps 3 and 4 put a reset OR2 in front of every PC, and
the lookahead twin's precharge window came out at -185 ps at tt and -292 ps at
ss (section 2.4). The plan then changed. PC(N) is D(N+1) as a wire, RESET acts
through a set input on the last C-element of each stage's detector, and the
lookahead styles take EVALB = NAND(D(N+2), RESETB). A review of that change
found the five faults below, and the plan was fixed for each. The part that
covers each is listed in the following table.

====  ===========  ==========================================  ====================================================
Id    Severity     Failing case                                Fix and coverage
====  ===========  ==========================================  ====================================================
S1    serious      Without the OR2, PC(N) falls before the     ``zolp_ac2_1`` opens its set path a fixed delay
                   stage's input C-elements have cleared the   after PC falls (section 3.1). Built for LP2/2, row
                   old word, so the asymmetric C-element can   ``stage_input_reset``, and for LP2/1,
                   set on it                                   row ``stage_input_reset_lp21``
S2    serious      A set cell that falls only while PC = 1     S clears the state and Q = S OR state. Built in
                   races its neighbour at reset release        ``zolp_ac2_1``, rows ``reset_release_forced``,
                                                               ``reset_release_dones`` and
                                                               ``reset_release_token`` on two chains of
                                                               ``zolp_ac2_1`` with 400 ps skew in either order
                                                               (section 3.3). The fault ``set_not_clearing``
                                                               cuts S from ENABLE and fails
                                                               ``reset_release_dones``
S3    serious      With a set variant beside it, the central   The set input is in ``zolp_ac2_1`` itself, which
                   ``zolp_ac2_1`` was used by no FIFO          routes in the block with S on the block's RESET
                                                               port. ``zolp_c2s_1`` and ``zolp_nand2_1`` were
                                                               drawn after it
S4    moderate     The LP2 right end was late by one           FIFO environment, not built (plan:fifo_environment)
                   detection
S5    moderate     Environment-influence runs cost 92          Study runs outside CI, not built
                   core-minutes on 2 cores                     (plan:timing_study)
====  ===========  ==========================================  ====================================================

3.1 Delayed enable of zolp_ac2_1
--------------------------------

The architecture, section 3.4, leaves a choice between a delay inside
``zolp_ac2_1`` and a faster falling edge of ``zolp_c2_1``. Two trials decided
it. Both were schematic decks in ngspice at tt and ss, run on 2026-12-20 and
not committed. The first gave ``zolp_c2_1`` a second PMOS series pair, with
both inputs falling in 200 ps into 10 fF. Its falling delay dropped from
313.9 to 204.2 ps at tt and from 472.1 to 287.1 ps at ss. That gains 110 and
185 ps, short of the 162 and 214 ps that LP2/1 misses by, with no room for
wires. The second gave the asymmetric C-element ENABLE = NOR(PC, PCD, S), with
PCD made from PC by two small inverters, and opened its set path 251 ps (tt)
and 374 ps (ss) after PC fell. The delay in ``zolp_ac2_1`` was kept and
``zolp_c2_1`` is unchanged.

The drawn cell holds 23 transistors on 25 sites. A first drawing of 22 sites
fed the keeper from Q. Characterisation stopped on it, because with PC low a
falling S released the pull-up before Q had fallen, and the keeper set the
cleared state again. The keeper is now fed from its own inverter of the state
node, which costs three sites.

The bench input_reset (benches/input_reset.sp) runs one token through three
LP2/2 stages of extracted cells, with 10 fF of wire allowance on each done and
5 fF on each detector net. The bench input_reset_lp21 does the same with
lookahead twins and their EVALB NAND2s, with 10 fF on each EVALB too. Their
figures from ``signoff sim signoff/zolp.toml input_reset`` and
``input_reset_lp21`` of 2026-12-20 are listed in the following table.

==========================================  ===========  ===========  ===========  ===========
Figure                                      LP2/2 tt     LP2/2 ss     LP2/1 tt     LP2/1 ss
==========================================  ===========  ===========  ===========  ===========
Set path opened after PC(N) falls           394.3 ps     611.7 ps     399.4 ps     615.9 ps
Input-reset margin                          467.0 ps     754.1 ps     503.6 ps     764.7 ps
D(N) after the token has passed, over VDD   0.000        0.000        0.000        0.000
==========================================  ===========  ===========  ===========  ===========

The margins are wide because in these benches PC(N) falls after the old word
has cleared, 73 ps (LP2/2) and 105 ps (LP2/1) later at tt, where the review
estimated 132 and 162 ps before it. A single token passes each bench, so
the FIFO rows of the locked specification stay the measure of steady flow.
At tt the set path opens within the 450 ps after which the architecture
expects the next word in free flow. At ss it opens 612 to 616 ps after PC(N)
falls, past the 600 ps expected there, so the timing study must show whether
the delay costs cycle time at ss.

3.2 Stage areas with the new wiring
-----------------------------------

A stage now holds no reset OR2. Its done is set through the last
C-element, and the lookahead styles take one ``zolp_nand2_1`` for EVALB. The
areas per bit-stage from the cells' LEF are listed in the following table
(``make gds`` of 2026-12-20). ``zolp_c2s_1`` takes 16 sites (38.71 um2),
``zolp_nand2_1`` 5 sites (12.10 um2) and ``zolp_ac2_1`` 25 sites (60.48 um2).

=======  ============================================  ==================  ======
Style    Cells of one stage                            um2 per bit-stage   Target
=======  ============================================  ==================  ======
PS0      4 dand2, 4 or2, 2 c2, c2s, tiehi, tielo       89.51               95
LP3/1    4 dand2la, 4 or2, 2 c2, c2s, nand2, ties      97.37               100
LP2/2    4 dand2, 4 or2, 2 c2, ac2, tiehi, tielo       94.95               97
LP2/1    4 dand2la, 4 or2, 2 c2, ac2, nand2, ties      102.82              102
=======  ============================================  ==================  ======

LP2/1 lies 0.82 um2 per bit-stage over its target, because of the three sites
that the keeper's inverter added to ``zolp_ac2_1``, and stays on the pending
list under plan:area_targets with this figure. The buffers of the RESET net
are not counted yet.

3.3 Reset release
-----------------

The bench reset_release (benches/reset_release.sp) holds two chains of three
``zolp_ac2_1`` as LP2 stage dones, each with PC(k) = D(k+1), 35 fF on each
done and the chain's right neighbour released at once. The set pins see RESET
fall 400 ps apart, rising to the right in one chain and to the left in the
other. A token sets the last done between two resets, so that in the second
reset only S can clear it. In ``signoff run signoff/zolp.toml`` of 2026-12-20
every done stayed above 0.99 VDD while RESET held it and fell below 2e-7 VDD
after each release, at tt and ss. In ``signoff run signoff/zolp.toml --only
faults,rebuilt`` of the same day the fault ``set_not_clearing`` made
``reset_release_dones`` fail.

3.4 Precharge window with the new wiring
----------------------------------------

The bench precharge_window (benches/precharge_window.sp) now drives stage N's
PC from D(N+1), the output of a ``zolp_c2s_1`` root, with four twin PC pins,
a reference twin and a ``zolp_nand2_1`` input on it. EVALB comes from
``zolp_nand2_1`` over D(N+2), which a twin makes one evaluation after D(N+1),
and RESETB. PC(N) and EVALB(N) each carry 10 fF of wire allowance. The row
``precharge_window_budget`` is now binding. ``signoff sim signoff/zolp.toml
precharge_window`` of 2026-12-20 gave +125.6 ps at tt and +197.7 ps at ss,
against -185 and -292 ps with the reset OR2 and one inverter (section 2.4).

With the spacer-capture fix of section 4 the bench takes EVALB through
``zolp_dly4_1`` and ``zolp_nand3_1``, whose delay widens the window. In
``signoff run signoff/zolp.toml`` of 2026-12-21 on a166267, with the root
still a ``zolp_c2s_1``, the row read +501.4 ps at tt and +781.9 ps at ss.
With the root a ``zolp_c2s_2``, as in the FIFO, ``signoff sim`` of the same
day read the same within 0.1 ps. The bench input_reset_lp21 takes the
same EVALB cells and, as the LP2/1 stage now does, ``zolp_c2_2`` for its
first-level C-elements. ``signoff sim`` of the same day read its margin as
584.5 ps at tt and 910.3 ps at ss.

4. Review of the spacer-capture change
======================================

The first LP3/1 FIFO repeated its second token, because the stages'
detectors missed the short spacer of early evaluation. The plan gained the
architecture's section 4.7, and a review of that section found the four
faults below. The part that covers each is listed in the following table.

====  ===========  ==========================================  ====================================================
Id    Severity     Failing case                                Fix and coverage
====  ===========  ==========================================  ====================================================
S6    serious      From the second token on, an LP3/1 stage    Built as candidate C4 of the study's section 7.2.
                   precharges only once EVALB(N) rises, so     The stage's EVALB falls through ``zolp_dly4_1`` and
                   its spacer recurs from D(N+2)'s low time    ``zolp_nand3_1`` and rises at once, and its
                   and shrinks every two stages toward the     detector falls faster than it rises. The row
                   input by the detector's shrink              ``lp31_spacer_capture`` holds the spacer at every
                                                               stage and token to 1.2 capture times, at tt and ss
S7    serious      A faster detector drive slows the rising    The drive is scored in the styles that use it.
                   T_DETECT and adds area, which PS0 and       The run of the study's section 7.4 showed PS0
                   LP2/2 would pay for nothing                 5.2 % faster at ss with it, so PS0, LP3/1 and
                                                               LP2/1 take ``zolp_c2_2``, PS0 and LP3/1 also
                                                               ``zolp_c2s_2``. LP2/2 keeps ``zolp_c2_1`` until
                                                               its own run
S8    moderate     PS0 with both drives needs a fifth FIFO     No second PS0 is built. The one PS0 run with the
                   and two more runs in CI                     fast drive is a study run outside CI, the study's
                                                               section 7.4
S9    moderate     The first-level drive alone still shrinks   The capture bench measures the chosen detector,
                   the spacer, only the drive with the root    first level and root in two fingers. The study's
                   widened too turns the shrink negative       section 7.2 gives the trials of each drive
====  ===========  ==========================================  ====================================================
