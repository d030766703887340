# Run times

CI must end within 60 minutes on a 2-core machine, and we keep the projected
time under 50 minutes. We time each stage and the whole CI run on this
machine twice: with all of its 8 cores, and held to cores 0 and 1 with
`taskset -c 0,1`, which stands in for a 2-core CI machine. Every 2-core figure
on this page was taken that way.

## Stages

Each stage ran on its own in a fresh clone with an empty HOME, in the order
of the table, with `make TARGET` or the command shown, and was timed by the
shell. The 2-core column is a second fresh clone with every command under
`taskset -c 0,1`. The spec and faults rows are signoff's own times in the two
whole CI runs below. Characterisation and the bench run one ngspice thread
each, so their time hardly depends on the core count, and the two columns
differ by the machine's run-to-run spread of about 10%.

The pulse-mode energy runs added about 20 s to each characterisation, and the
unit tests grew by 70 s, most of it the two energy decks of energy-1.2. The
characterisation and unit-test rows of the 8-core column were timed in built
clones while other runs used the other cores, and the 2-core figures of those
two rows ran at the same time, one pinned to core 0 and one to core 1 with
`taskset`, after the 2-core CI run below. The ss characterisation and the
schematic results file were not timed on two cores in this round.

| stage | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| CDL from the schematic | `make build/cdl/srdr_and2_1.cdl` | 0.2 | 0.2 |
| GDS from the layout generator | `make build/gds/srdr_and2_1.gds` | 0.6 | 0.5 |
| LEF from Magic | `make build/lef/srdr_and2_1.lef` | 0.9 | 0.9 |
| extracted netlist | `make build/extracted/srdr_and2_1.spice` | 2.5 | 2.4 |
| characterisation at tt, one thread | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/extracted/srdr_and2_1.spice FOLDER` | 124 | 103 |
| characterisation at ss, one thread | the same at ss_100C_1v60 | 114 | not timed |
| unit tests' results file, schematic netlist at tt | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/cdl/srdr_and2_1.cdl FOLDER` | 118 | not timed |
| Liberty at both corners and Verilog | `make build/lib/... build/verilog/srdr_and2_1.v` | 0.7 | 0.6 |
| unit tests | `tclsh tests/all.tcl` | 118 | 118 |
| pulse bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_tb --corner tt_025C_1v80` | 51 | 41 |
| spec check, both corners | signoff's spec line in the CI log | 51 | 68 |
| faults check, four planted faults | signoff's faults line in the CI log | 55 | 178 |
| power check and its two planted faults | `make power` | 1.6 | 1.3 |

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 134 | 366 |
| 2 cores | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 246 | 618 |

Both runs ended SIGNOFF OPEN with 204 unit tests passed and the power check
passing. On two cores the
build takes longer because its three characterisation runs share two cores,
and the faults check takes three times as long because each planted fault
rebuilds the GDS, extracts it and runs the bench at both corners in its own
copy. The projection for a 2-core machine is therefore about 11 minutes,
against the 50-minute budget. Characterisation and the pulse bench grow with
the library, by about 115 s and 45 s for each corner of a two-input cell, and
every planted fault adds about 45 s of bench time on two cores. The block
bench will be the next large stage.
