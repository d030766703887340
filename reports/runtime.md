# Run times

CI must end within 60 minutes on a 2-core machine, and we keep the projected
time under 50 minutes. We time each stage and the whole CI run on this
machine twice: with all of its 8 cores, and held to cores 0 and 1 with
`taskset -c 0,1`, which stands in for a 2-core CI machine. Every 2-core figure
on this page was taken that way.

## Stages

The arcs, spec and faults rows are signoff's own times in the two whole CI
runs of e33b76d below. Characterisation and the benches run one ngspice thread each, so their
time hardly depends on the core count, and the two columns differ by the
machine's run-to-run spread of about 10%.

This round added srdr_stretch_1, whose characterisation and bench are the
last rows below. They were timed in our built working copy of commit e33b76d,
each command held to one core of 4 to 7 with `taskset` (the unit tests to
cores 6 and 7) while the 2-core CI run used cores 0 and 1. The srdr_xor2_1
and srdr_ao21_1 rows were timed the same way in the round before, in a copy
of commit f953931, and the srdr_and2_1 rows and the CDL, GDS, LEF,
extraction, Liberty and power rows come from earlier rounds. Rows timed on
one thread have no 2-core figure of their own, since one thread gives the
same time on either machine.

| stage | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| CDL from the schematic | `make build/cdl/srdr_and2_1.cdl` | 0.2 | 0.2 |
| GDS from the .mag, in Magic | `make build/gds/srdr_and2_1.gds` | 0.8 | 0.8 |
| LEF from the .mag, in Magic | `make build/lef/srdr_and2_1.lef` | 0.8 | 0.8 |
| extracted netlist | `make build/extracted/srdr_and2_1.spice` | 2.5 | 2.4 |
| characterisation at tt, one thread, all three decks | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/extracted/srdr_and2_1.spice FOLDER` | 154 | one thread |
| max_transition search at tt, one thread, two rounds | `tclsh char/transition.tcl srdr_and2_1 tt_025C_1v80 ...` | 26 | one thread |
| unit tests' case files, schematic netlist at tt | `tclsh char/run.tcl ...` and `tclsh char/transition.tcl ...` on `build/cdl/srdr_and2_1.cdl` | 129 and 101 | one thread |
| Liberty at both corners and Verilog | `make build/lib/... build/verilog/srdr_and2_1.v` | 0.7 | 0.6 |
| limits bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_limits --corner tt_025C_1v80` | 29 | one thread |
| chain bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_chain --corner tt_025C_1v80` | 20 | one thread |
| characterisation of srdr_xor2_1 at tt, one thread | `tclsh char/run.tcl srdr_xor2_1 tt_025C_1v80 build/extracted/srdr_xor2_1.spice FOLDER` | 331 | one thread |
| characterisation of srdr_ao21_1 at tt, one thread | `tclsh char/run.tcl srdr_ao21_1 tt_025C_1v80 build/extracted/srdr_ao21_1.spice FOLDER` | 446 | one thread |
| max_transition search of srdr_xor2_1 at tt, one thread | `tclsh char/transition.tcl srdr_xor2_1 tt_025C_1v80 ...`, bisecting B and B_N | 106 | one thread |
| max_transition search of srdr_ao21_1 at tt, one thread | `tclsh char/transition.tcl srdr_ao21_1 tt_025C_1v80 ...`, two rounds | 58 | one thread |
| pulse benches of srdr_xor2_1 and srdr_ao21_1 at tt | `signoff sim signoff/skril.toml CELL_tb --corner tt_025C_1v80` | 113 and 204 | one thread each |
| case benches of srdr_xor2_1 and srdr_ao21_1 at tt | `signoff sim ... CELL_cases --corner tt_025C_1v80` | 14 and 15 | one thread each |
| limits benches of srdr_xor2_1 and srdr_ao21_1 at tt | `signoff sim ... CELL_limits --corner tt_025C_1v80` | 77 and 63 | one thread each |
| chain benches of srdr_xor2_1 and srdr_ao21_1 at tt | `signoff sim ... CELL_chain --corner tt_025C_1v80` | 30 and 33 | one thread each |
| characterisation of srdr_stretch_1 at tt, one thread, both decks | `tclsh char/stretch.tcl srdr_stretch_1 tt_025C_1v80 build/extracted/srdr_stretch_1.spice FOLDER` | 189 | one thread |
| pulse bench of srdr_stretch_1 at tt | `signoff sim signoff/skril.toml srdr_stretch_1_tb --corner tt_025C_1v80` | 82 | one thread |
| unit tests, one file after another, 463 tests | `make unit`, held to cores 6 and 7 | 238 | one file at a time |
| arcs check, four cells | signoff's arcs line in the CI log | 73 | 347 |
| spec check, both corners | signoff's spec line in the CI log | 216 | 738 |
| faults check, seven planted faults | signoff's faults line in the CI log | 109 | 288 |
| power check and its two planted faults | `make power` | 1.6 | 1.3 |

The search on the extracted cell ends in two rounds, since every input
passes at the table's heaviest slew. On the schematic netlist it bisects,
and its nine rounds of about 11 s each, most of it loading the models, make
the unit tests' case files the longest chain of the build.

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of e33b76d | 721 | 1257 |
| 2 cores | the same under `taskset -c 0,1` in a fresh clone of e33b76d | 1382 | 2615 |

Both runs ended SIGNOFF OPEN with only listed rows open, the power check
passing its 36 items and 463 unit tests passing. The commit after e33b76d
changes only this page. The projection for a 2-core machine is therefore
about 44 minutes, against the 50-minute budget.

srdr_stretch_1 took the 2-core run from 39 to 44 minutes. Its
characterisation is 189 s a corner on one thread and runs beside the others
in the build, which grew from 1292 to 1382 s. Its bench adds 82 s a corner
to the spec check, its loop-cut fault re-simulates the bench at both corners
in the faults check, and 76 unit tests came with it. The block bench of the
next issue cannot fit in the 6 minutes left under the budget at this rate,
so the characterisation of srdr_ao21_1 and the arcs check, 347 s on two
cores, are the first places to look for time.

The 2-core run before this round, of commit 967c5bb, took 2330 s with a
1292 s build.

In the round before, srdr_xor2_1 and srdr_ao21_1 took the 2-core run from 13
to 39 minutes. The build grew from 311 to 1292 s, most of it characterisation: srdr_ao21_1 has
six arcs in sixteen side states (its B1 arc alone in six) and eight codes,
and takes 446 s a corner on one thread against 154 s for srdr_and2_1. The
spec check grew from 124 to 653 s with six more benches a corner, of which
the pulse bench of srdr_ao21_1, with 76 evaluations in its main run and 65 in
its drive run, is the longest at 204 s. The faults check still plants its
six faults in srdr_and2_1 only, and took 209 s. The next knobs, before the
block bench arrives, are srdr_ao21_1's side states and the drive run's
code order.
