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
machine's run-to-run spread of about 10%.

This round added the loop runs to characterisation, the max_transition
search, the chain bench and two planted faults. It timed the stages that
changed in our built working copy of commit 5b7f755, each command held to one
core of 4 to 7 with `taskset` while the 2-core CI run used cores 0 and 1.
Those rows have no 2-core figure of their own, since one thread gives the
same time on either machine. The CDL, GDS, LEF, extraction, Liberty and
power rows come from earlier rounds.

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
| unit tests, one file after another | `make unit`, held to cores 6 and 7 | 165 | one file at a time |
| limits bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_limits --corner tt_025C_1v80` | 29 | one thread |
| chain bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_chain --corner tt_025C_1v80` | 20 | one thread |
| spec check, both corners | signoff's spec line in the CI log | 65 | 124 |
| faults check, six planted faults | signoff's faults line in the CI log | 121 | 175 |
| power check and its two planted faults | `make power` | 1.6 | 1.3 |

The search on the extracted cell ends in two rounds, since every input
passes at the table's heaviest slew. On the schematic netlist it bisects,
and its nine rounds of about 11 s each, most of it loading the models, make
the unit tests' case files the longest chain of the build.

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of 5b7f755 | 178 | 510 |
| 2 cores | the same under `taskset -c 0,1` in a fresh clone of the next commit | 311 | 779 |

Both runs ended SIGNOFF OPEN with only listed rows open, the power check
passing and 354 unit tests passing. The second commit changed only the
lowest level that rstb_low_pct starts from and README text. The projection
for a 2-core machine is therefore about 13 minutes, against the 50-minute
budget. Characterisation grows with the library by about 180 s for each
corner of a two-input cell and the benches by about 100 s, and every planted
fault adds about 30 to 45 s of bench time on two cores. The block bench will
be the next large stage.
