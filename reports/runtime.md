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

This round added the drive runs, the transition runs and a second
characterisation deck that loads the models again, the drive run of the pulse
bench and the limits bench, and the unit tests gained pulse-1.2, which
characterises the schematic netlist's drive and transition runs at ss. The
characterisation, results-file and unit-test rows of the 8-core column ran
side by side in the built clone of the 8-core CI run below, each pinned to a
core of its own with `taskset`. Their 2-core figures ran in pairs on cores 0
and 1 at the same time, tt beside ss and then the results file beside the unit
tests. The two bench rows ran side by side on cores 4 and 5 while the 2-core
CI run below used cores 0 and 1. The CDL, GDS, LEF, extraction, Liberty and
power rows were not timed again, since nothing in their steps changed, and the
two bench rows were not timed on two cores.

| stage | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| CDL from the schematic | `make build/cdl/srdr_and2_1.cdl` | 0.2 | 0.2 |
| GDS from the layout generator | `make build/gds/srdr_and2_1.gds` | 0.6 | 0.5 |
| LEF from Magic | `make build/lef/srdr_and2_1.lef` | 0.9 | 0.9 |
| extracted netlist | `make build/extracted/srdr_and2_1.spice` | 2.5 | 2.4 |
| characterisation at tt, one thread, both decks | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/extracted/srdr_and2_1.spice FOLDER` | 115 | 128 |
| characterisation at ss, one thread, both decks | the same at ss_100C_1v60 | 123 | 123 |
| unit tests' results file, schematic netlist at tt | `tclsh char/run.tcl srdr_and2_1 tt_025C_1v80 build/cdl/srdr_and2_1.cdl FOLDER` | 111 | 106 |
| Liberty at both corners and Verilog | `make build/lib/... build/verilog/srdr_and2_1.v` | 0.7 | 0.6 |
| unit tests | `tclsh tests/all.tcl` | 131 | 131 |
| pulse bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_tb --corner tt_025C_1v80` | 51 | not timed |
| limits bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_limits --corner tt_025C_1v80` | 25 | not timed |
| spec check, both corners | signoff's spec line in the CI log | 51 | 95 |
| faults check, four planted faults | signoff's faults line in the CI log | 58 | 187 |
| power check and its two planted faults | `make power` | 1.6 | 1.3 |

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 143 | 399 |
| 2 cores | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 277 | 718 |

Both runs ended SIGNOFF OPEN with the power check passing. The 8-core run is
of the commit that added the chain case and ran 239 unit tests. The 2-core run
is of the commit before it, which had the same build and benches and ran 237
unit tests. On two cores the build takes longer because its three
characterisation runs share two cores, and the faults check takes three times
as long because each planted fault rebuilds the GDS, extracts it and runs the
bench at both corners in its own copy. The projection for a 2-core machine is
therefore about 12 minutes, against the 50-minute budget. Characterisation and
the benches grow with the library, by about 120 s and 75 s for each corner of
a two-input cell, and every planted fault adds about 45 s of bench time on two
cores. The block bench will be the next large stage.
