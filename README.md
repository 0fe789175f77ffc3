# zolp

zolp is a thick-oxide standard-cell library for IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos` at 3.3 V) and the
study built on it, which compares the lookahead dynamic pipelines of Singh and Nowick with Williams' PS0 in area and
cycle time. The plan is the architecture document. The project's table of its design review is doc/design_review.rst,
the row template's datasheet doc/row_template.rst, each cell's datasheet doc/cells/CELL.rst, the routed block's
doc/zolp_fifos.rst and the study doc/study.rst.

## 1. Commands

The two commands are listed in the following table.

| command | what it does |
|---|---|
| `make` | draws every cell into build/gds with its LEF, characterises the Liberty at tt and ss, writes the Verilog models and datasheets, places and routes the block zolp_fifos of the four FIFOs and extracts its wires, and writes the FIFO netlists, the PS0 and LP3/1 token decks with those wires and their compiled environment into build/fifo |
| `make check` | all of `make`, the tests (pytest) and `signoff run signoff/zolp.toml` |

`make views` copies the built LEF, Liberty, Verilog and datasheets into lef/, lib/, verilog/ and doc/cells/, which
are committed; `signoff run` checks that the committed views equal the built ones. `make band-trial` repeats the
row template's band trial and is not part of `make check`. `python3 -m zolp.fifo --end-delays` measures the FIFO
environment's end delays with the timing bench and rewrites benches/fifo_end_delays.toml,
`python3 -m zolp.fifo --capture` measures the detectors' spacer capture with benches/detector_capture.sp and
rewrites benches/detector_capture.toml, and
`python3 -m zolp.fifo --end-scale 0.9` writes the token deck of the study's shortened-environment run, and
`--no-wires` one without the block's wires. `make decks` rewrites the decks from the last block, as the faults' copies
do. `python3 -m zolp.area` prints the area per bit-stage of each style.

The characteriser, `python3 -m zolp.characterise` as `make lib` calls it, ends by printing its number of ngspice
runs, how many of them screen side states, their core-minutes (the CPU time of the ngspice processes, user and
system, summed over all workers), the number of workers and the wall minutes. It lists the side states it kept and
swept in build/characterise/screen.txt and the CPU time of each deck in build/characterise/runs.txt.

## 2. Tools

The project needs the machine's `signoff` command, the sign-off of this library. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, the list of
open items, which also names every cell, row and fault of the plan not built yet. No release is cut while it holds
a row.

It also needs Python 3 with the `klayout` module, numpy and pytest, ngspice with XSPICE and its Icarus co-simulation
library ivlng (for the FIFO benches), Icarus Verilog, Yosys, Magic, Netgen, KLayout and OpenROAD, and the IHP SG13G2
kit under `PDK_ROOT`. `.ci/run` installs make and patch with apt where they are missing and the Python packages with
pip, checks that the other tools are on PATH, and calls `make check`.

## 3. Layout of the project

The folders are listed in the following table.

| folder | content |
|---|---|
| zolp/ | the package: layers, rules, template, pcells/ (finger rows, stacks, keeper, C-element), cells/, drawing, lef, characterise/, liberty, verilog, datasheet, area, fifo/ (FIFO stages, netlists of the FIFOs and the block, the environment's end delays, the detectors' capture table, token decks) |
| cells/ | hand-written CDL schematics |
| lef/, lib/, verilog/ | committed views; verilog/function/ holds the hand-written function models |
| benches/ | ngspice decks behind the specification's rows and the budgets, the FIFO environment (Verilog), its end delays, expected cycles and post-processing, the detectors' capture table, the band trial |
| flow/ | OpenROAD and KLayout scripts of the routed block |
| signoff/ | zolp.toml, the locked zolp.limits.toml, pending |
| tests/ | pytest, tests/cases (inputs the project writes, among them SPEF cases), tests/faults (planted faults) |
| doc/ | row template, design review, cell datasheets, the routed block's datasheet, the study |

## 4. Run times

CI must end within 60 minutes on the project's machine of 8 cores (the architecture, section 9). A run on 2 cores
(`taskset -c 0,1`) is measured and recorded as a figure, and is not held to 60 minutes. The measured runs of `.ci/run`
on a clean clone with an empty HOME are listed in the following table.

| run | commit | cores | `.ci/run` | `make check` | characterisation |
|---|---|---|---|---|---|
| 2026-12-20 | 62292a7, step-1 cells | 8 | 3 min 32 s | 3 min 29 s | |
| 2026-12-20 | 62292a7, step-1 cells | 2 (`taskset -c 0,1`) | 12 min 12 s | 12 min 9 s | 10.3 min |
| 2026-12-20 | e6b67a6, all 14 cells | 8 | 11 min 20 s | 11 min 17 s | |
| 2026-12-20 | e6b67a6, all 14 cells | 2 (`taskset -c 0,1`) | 44 min 54 s | 44 min 51 s | 42.2 min, 556 ngspice runs |
| 2026-12-20 | b4d6261, repairs of steps 1 to 4 | 8 | 13 min 55 s | 13 min 52 s | 12.5 min, 556 ngspice runs |
| 2026-12-20 | 372e1fd, 16 cells with the stage control cells | 8 | 17 min 45 s | 17 min 42 s | 12.3 min, 659 ngspice runs |
| 2026-12-20 | c2d4302, the PS0 FIFO with its token bench and faults | 8 | 37 min 43 s | 37 min 39 s | 16.2 min, 659 ngspice runs, beside the tests |
| 2026-12-20 | 652232d, the block zolp_fifos, its wires in the PS0 deck, the LP3/1 bench | 8 | 43 min 48 s | 43 min 45 s | 16.5 min, 659 ngspice runs, beside the block and the tests |
| 2026-12-21 | 0023635, characterisation by arc from rest states, the FIFO generator as a package | 8 | 24 min 37 s | 24 min 35 s | 4.4 min, 180 ngspice runs, 28.2 core-minutes, beside the block and the tests |
| 2026-12-21 | 94f6579, the detector capture bench and the spacer-capture ratio | 8 | 28 min 40 s | 28 min 36 s | 6.0 min, 180 ngspice runs, 36.9 core-minutes, beside the block and the tests |
| 2026-12-21 | 2a375a5, the spacer-capture fix, four new cells and the fast detector in PS0 | 8 | 38 min 57 s | 38 min 53 s | 7.8 min, 236 ngspice runs, 43.8 core-minutes, beside the block and the tests |

In the 8-core run of 2a375a5 the tests took 766 s beside characterisation and the sign-off. Characterisation of the
20 cells used 43.8 core-minutes, over the 30 of the budget (signoff/pending, plan:characterisation_cost). The checks'
own times, from build/signoff/zolp/report.json, were 1077 s for spec, with the PS0 token runs at 744 s (tt) and
827 s (ss) of ngspice analysis and the two LP3/1 runs beside them, and 787 s for faults. Every other check took under
85 s. The 2-core run was not repeated.

In the 8-core run of 94f6579 the tests took 645 s, 410 s more than in the run of 0023635, most of it the capture
bench's runs in tests/test_detector_capture.py, and they ran beside characterisation and the sign-off. Characterisation
then used 36.9 core-minutes, over the 30 of the budget (signoff/pending, plan:characterisation_cost). The checks' own
times, from build/signoff/zolp/report.json, were 827 s for spec, with the PS0 token runs at 679 s (tt) and 728 s (ss)
of ngspice analysis, and 527 s for faults. Every other check took under 75 s.

In the 8-core run of 0023635 characterisation used 28.2 core-minutes of ngspice CPU time on 8 workers, within the
30 that the architecture's section 9 budgets, while the block and the tests (235 s) ran beside it. The checks' own
times, from build/signoff/zolp/report.json, were 600 s for spec, with the PS0 token runs at 474 s (tt) and 538 s (ss)
of ngspice analysis and the two LP3/1 runs beside them, and 607 s for faults, whose two PS0 token faults took 226 s
to 326 s of analysis a run. Every other check took under a minute. The 2-core run was not repeated.

In the 8-core run of 652232d the block and the tests (344 s) ran beside characterisation. The checks' own times, from
build/signoff/zolp/report.json, were 860 s for spec, with the PS0 token runs at 709 s (tt) and 774 s (ss) of ngspice
analysis and the two LP3/1 runs beside them, and 770 s for faults, whose two PS0 token faults took 732 s and 759 s
with their corners one after the other. The routed check of the block took 51 s. The 2-core run was not repeated.

In the 8-core run of c2d4302 `make check` ran the tests (311 s) and the block beside characterisation. The checks' own
times, from build/signoff/zolp/report.json, were 688 s for spec, nearly all of it the two PS0 token runs (617 s at tt and
642 s at ss), and 594 s for faults, whose two PS0 token faults ran their corners one after the other (212 to 356 s a
run). Every other check took 2 minutes or less. The 2-core run was not repeated.

In the 8-core run of 372e1fd the checks' own times, from the signoff log, were 178 s for spec (the new stage
benches), 82 s for arcs, 70 s for abutment, 57 s for logic and 27 s for faults. The tests took 107 s, including one run of the input-reset bench at tt that
tests/test_input_reset.py simulates. The 2-core run was not repeated for it.

In the 2-core run of e6b67a6 the checks' own times, from build/signoff/zolp/report.json, were 134 s for arcs, 103 s
for logic, 87 s for spec, 51 s for abutment, 40 s for drc, 29 s for routed, 13 s for faults and under 10 s for each
other check. Characterisation is nearly all of the time, most of it the side states of the two domino gates.
