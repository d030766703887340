# Run times

CI must end within 60 minutes on a 2-core machine, and we keep the projected
time under 50 minutes. This page gives the time of each stage on this machine
(8 cores) and on the same machine held to two cores with `taskset -c 0,1`,
which stands in for a 2-core CI machine.

## Stages

Each stage was run on its own in a fresh clone with `make TARGET` or the
command shown, timed by the shell. Characterisation runs one ngspice thread
per cell and corner, so its time is the same on any machine and only the
number of runs at once changes.

| stage | command | 8 cores (s) |
|---|---|---|
| CDL from the schematic | `make build/cdl/srdr_and2_1.cdl` | 0.1 |
| GDS from the layout generator | `make build/gds/srdr_and2_1.gds` | 0.3 |
| LEF from Magic | `make build/lef/srdr_and2_1.lef` | 0.6 |
| extracted netlist | `make build/extracted/srdr_and2_1.spice` | 1.6 |
| characterisation at tt, one thread | `make build/char/srdr_and2_1/tt_025C_1v80/results.txt` | 77 |
| characterisation at ss, one thread | `make build/char/srdr_and2_1/ss_100C_1v60/results.txt` | 72 |
| Liberty at both corners and Verilog | `make build/lib/... build/verilog/srdr_and2_1.v` | 0.5 |
| unit tests | `tclsh tests/all.tcl` | 15 |
| signoff | `signoff run signoff/skril.toml` | 9.4 |
| signoff on two cores | `taskset -c 2,3 signoff run signoff/skril.toml` | 16 |

## Whole CI

| machine | command | build (s) | whole run (s) |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 84 | 110 |
| held to 2 cores | `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone | 81 | 113 |

The projection for a 2-core machine is therefore about 2 minutes, against
the 50-minute budget. Characterisation is the stage that grows with the
library: about 75 s for each cell and corner of a two-input cell, run two at a
time on two cores. The block bench will be the next large stage.
