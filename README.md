# zolp

zolp is a thick-oxide standard-cell library for IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos` at 3.3 V) and the
study built on it, which compares the lookahead dynamic pipelines of Singh and Nowick with Williams' PS0 in area and
cycle time. The plan is the architecture document; the design review of the plan is kept in doc/design_review.rst.

## 1. Commands

The two commands are listed in the following table.

| command | what it does |
|---|---|
| `make` | draws every cell into build/gds and writes its LEF into build/lef |
| `make check` | draws the cells, runs the tests (pytest) and `signoff run signoff/zolp.toml` |

`make views` copies the built LEF into lef/, which is committed. `make band-trial` repeats the row template's band
trial (doc/row_template.rst) and is not part of `make check`.

## 2. Tools

The project needs the machine's `signoff` command, the sign-off of this library. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, the list of
open items, which also names every cell, row and fault of the plan not built yet. No release is cut while it holds
a row.

It also needs Python 3 with the `klayout` module and pytest, ngspice, Icarus Verilog, Yosys, Magic, Netgen and KLayout,
and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` installs the Python packages and calls `make check`.

## 3. Layout of the project

The folders are listed in the following table.

| folder | content |
|---|---|
| zolp/ | the package: layers, rules, template, pcells/, cells/, lef |
| cells/ | hand-written CDL schematics |
| lef/, verilog/ | committed views |
| benches/ | ngspice decks and their post-processing |
| signoff/ | zolp.toml, the locked zolp.limits.toml, pending |
| tests/ | pytest, tests/cases, tests/fixtures, tests/faults |
| doc/ | row template, design review |
