# Run times

CI must end within 60 minutes on a 2-core machine, and we keep the projected
time under 50 minutes. We time each stage and the whole CI run on this
machine twice: with all of its 8 cores, and held to cores 0 and 1 with
`taskset -c 0,1`, which stands in for a 2-core CI machine. Every 2-core figure
on this page was taken that way.

## Stages

The spec and faults rows are signoff's own times in the two whole CI runs
below. Characterisation and the benches run one ngspice thread each, so their
time hardly depends on the core count, and the two columns differ by the
machine's run-to-run spread of about 10%. The rows that this round did not
time again come from an earlier round, in which each stage ran on its own in
a fresh clone with an empty HOME and the 2-core column in a second fresh
clone with every command under `taskset -c 0,1`.

The move of the layout to Magic changed only the GDS and LEF stages and the
unit tests, since Magic extracts the same netlist from the .mag as from the
former generator's GDS. This round timed the GDS, LEF and unit-test rows again
in our built working copy of commit d35282c, under `taskset -c 4-7` for the
8-core column and `taskset -c 4,5` for the 2-core one, while the 2-core CI
run used cores 0 and 1. The unit tests were not timed on two cores this
round. The characterisation, results-file and bench rows come from the stage
study of srdr_and2_1, which timed them in the same way, and the CDL,
extraction, Liberty and power rows from an earlier round.

| stage | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| CDL from the schematic | `make build/cdl/srdr_and2_1.cdl` | 0.2 | 0.2 |
| GDS from the .mag, in Magic | `make build/gds/srdr_and2_1.gds` | 0.8 | 0.8 |
| LEF from the .mag, in Magic | `make build/lef/srdr_and2_1.lef` | 0.8 | 0.8 |
| extracted netlist | `make build/extracted/srdr_and2_1.spice` | 2.5 | 2.4 |
| characterisation at tt, one thread, both decks | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/extracted/srdr_and2_1.spice FOLDER` | 154 | 128, before the study |
| characterisation at ss, one thread, both decks | the same at ss_100C_1v60 | 167 | 123, before the study |
| unit tests' results file, schematic netlist at tt | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/cdl/srdr_and2_1.cdl FOLDER` | 129 | 106, before the study |
| Liberty at both corners and Verilog | `make build/lib/... build/verilog/srdr_and2_1.v` | 0.7 | 0.6 |
| unit tests | `tclsh tests/all.tcl` | 153 | 131, before the study |
| pulse bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_tb --corner tt_025C_1v80` | 53 | not timed |
| limits bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_limits --corner tt_025C_1v80` | 20 | not timed |
| spec check, both corners | signoff's spec line in the CI log | 53 | 99 |
| faults check, four planted faults | signoff's faults line in the CI log | 59 | 181 |
| power check and its two planted faults | `make power` | 1.6 | 1.3 |

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" FLOW_HOME="$FLOW_HOME" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) bash .ci/run` in a fresh clone | 148 | 412 |
| 2 cores | the same under `taskset -c 0,1` in a second fresh clone | 261 | 692 |

Both runs ended SIGNOFF OPEN with the power check passing. The 8-core run is
of commit 982509f and ran 289 unit tests. The 2-core run is of d35282c, the
commit before it, and ran 288, since 982509f only moved the shared part of
the two Magic scripts into one file and added a test. The template test now
writes three GDS files in Magic and reads each back, and it took 20 s, and
the Magic scripts' own tests 7 s, under `taskset -c 4-7`. On two cores the build takes
longer because its three characterisation runs share two cores, and the
faults check takes three times as long because each planted fault rebuilds
the GDS, extracts it and runs the bench at both corners in its own copy. The
projection for a 2-core machine is therefore about 12 minutes, against the
50-minute budget. Characterisation and the benches grow with the library, by
about 160 s and 75 s for each corner of a two-input cell at the new loads,
and every planted fault adds about 45 s of bench time on two cores. The
block bench will be the next large stage.
