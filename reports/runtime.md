# Run times

CI must end within 60 minutes on a 2-core machine, and we keep the projected
time under 50 minutes. This page gives the time of each stage on this machine
(8 cores) and on the same machine held to two cores with `taskset -c 0,1`,
which stands in for a 2-core CI machine.

## Stages

The first seven stages were run on their own in a fresh clone with
`make TARGET` or the command shown, timed by the shell. The unit tests and the
pulse bench were timed the same way in the working tree, and the spec and
faults checks are signoff's own times in the 8-core CI run below.
Characterisation and the bench run one ngspice thread per cell and corner, so
their time is the same on any machine and only the number of runs at once
changes.

| stage | command | 8 cores (s) |
|---|---|---|
| CDL from the schematic | `make build/cdl/srdr_and2_1.cdl` | 0.1 |
| GDS from the layout generator | `make build/gds/srdr_and2_1.gds` | 0.3 |
| LEF from Magic | `make build/lef/srdr_and2_1.lef` | 0.6 |
| extracted netlist | `make build/extracted/srdr_and2_1.spice` | 1.6 |
| characterisation at tt, one thread | `make build/char/srdr_and2_1/tt_025C_1v80/results.txt` | 77 |
| characterisation at ss, one thread | `make build/char/srdr_and2_1/ss_100C_1v60/results.txt` | 72 |
| Liberty at both corners and Verilog | `make build/lib/... build/verilog/srdr_and2_1.v` | 0.5 |
| unit tests | `tclsh tests/all.tcl` | 40 |
| pulse bench at tt, one thread | `signoff sim signoff/skril.toml srdr_and2_1_tb --corner tt_025C_1v80` | 44 |
| spec check, both corners in parallel | signoff's spec line in the CI log | 54 |
| faults check, four planted faults | signoff's faults line in the CI log | 51 |

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 114 | 266 |
| held to 2 cores | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 118 | 405 |

Held to two cores, signoff's spec check took 68 s and its faults check 178 s,
since each planted fault rebuilds the GDS, extracts it and runs the bench at
both corners in its own copy. The projection for a 2-core machine is therefore
about 7 minutes, against the 50-minute budget. Characterisation and the pulse
bench grow with the library, each about 75 s and 45 s for every cell and
corner of a two-input cell, and every planted fault adds about 45 s of
bench time on two cores. The block bench will be the next large stage.
