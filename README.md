# SKRIL

SKRIL is a library of locally self-resetting dual-rail (SRDR) domino cells for
SKY130 at 1.8 V, drawn on the sky130hs row template (3.33 um rows, 0.48 um
site). Every signal is a pair of rails that both rest low, and an evaluation is
a pulse on exactly one rail of each pair. Each stage resets itself from the NOR
of its own two output rails, so no delay chain or clock times the reset. The
library is for datapath blocks that want pulse-mode cells at the lowest energy
per evaluation, and it ships every view a block team needs: schematic, CDL,
layout, LEF, Liberty at each corner, Verilog and benches.

## Cells

| cell | pins | function | state |
|---|---|---|---|
| srdr_and2_1 | A, A_N, B, B_N -> X, X_N | X = A·B, X_N = A_N + B_N | every view and its pulse bench, signoff open on fire_width_ps at ss |

The other cells of the plan (xor2, ao21, the stretcher, the drive and entry
cells, the capture latch and the clocked domino cell) and the 4-bit block are
listed in `signoff/pending` until they are built.

## How srdr_and2_1 works

Each rail has a dynamic node (dt for X, df for X_N) with a pfet_01v8_hvt
precharge gated by rstb, a keeper gated by the rail's output, and a HI-skew
output inverter. rstb is the NOR of X and X_N. In the idle state both nodes are
high and rstb is high. When a complete code arrives, one pull-down discharges
its node and that output rises, rstb falls, both nodes precharge, the output
falls and rstb returns high. The pull-downs overpower the precharge, so a
held input leaves the cell settled with a static fight current rather than
ringing.

| device | W/L (um) | why |
|---|---|---|
| A over B stack (nfet_01v8) | 0.84/0.15 | fires on a short pulse at ss against the keeper |
| A_N, B_N pull-downs | 0.42/0.15 | one device each |
| precharges of dt, df and st1 | 0.42/0.15 | minimum |
| dt keeper | 0.42/0.75 | weak by length, so the two-high stack still fires at ss |
| df keeper | 0.42/0.15 | holds df when the glitch lands on A_N and B_N together |
| st1 keeper, gated by X | 0.42/0.35 | refills st1 after a bottom input that falls late |
| output inverters | pfet 0.84/0.15, nfet 0.42/0.15 | HI-skew |
| reset NOR | 0.42/0.15 | minimum |

The df and st1 keepers come from the second review of the plan, whose cases
and our simulations are in `doc/design_review.rst`. One pfet_01v8_hvt bin
(W = 0.42 um with L from 0.45 to 0.6 um) fails the model's parameter check at
ss, so no keeper uses those lengths.

## Building and testing

The project needs the tools of the chip machine image: `signoff` (the
project's sign-off command), ngspice 45, xschem, Magic, Netgen, KLayout with its
Python module, OpenSTA (`sta`), Yosys, the sky130A PDK in `$PDK_ROOT` and
OpenROAD-flow-scripts in `$FLOW_HOME` (for the sky130hs platform files).
`.ci/run` checks for them and installs the Debian packages it needs.

```
make          # every view from source into build/
make test     # the unit tests, then signoff run signoff/skril.toml
```

`make views` copies the built CDL, LEF, Liberty and Verilog into `views/` and
the bench decks into `benches/`, where they are committed, and `make compare`
writes `reports/hs_comparison.md` from the Liberty files and the last signoff
run. `make cases` copies `tests/cases/srdr_and2_1_tt_025C_1v80.results`, the
characterisation results that the unit tests read, which `make` writes from
the schematic netlist `build/cdl/srdr_and2_1.cdl` so that they need no layout.
signoff's rebuilt check holds the committed views, decks and results file to
the ones just built.

| view | source | made by |
|---|---|---|
| schematic and symbol | `cells/CELL/CELL.sch`, `.sym` | xschem |
| CDL | schematic | `scripts/xschem/netlist.tcl` into `views/cdl/` |
| layout | `cells/CELL/CELL_layout.py` | KLayout Python with `scripts/layout/`, GDS in `build/gds/` |
| LEF | GDS | `scripts/magic/lef.tcl` into `views/lef/` |
| extracted netlist | GDS | `signoff extract`, in `build/extracted/` |
| Liberty | extracted netlist | `char/` into `views/lib/skril__CORNER.lib` |
| Verilog | typical Liberty | `char/verilog.tcl` into `views/verilog/`, each path under its arc's condition |
| pulse bench | `benches/bench.tcl` | `benches/gen.tcl` into `benches/CELL_tb.spice` |

We draw the layout with KLayout's Python module rather than in Magic, because
the template asks for full-width nsdm, psdm and hvtp bands that Magic derives
from the devices on its own. Magic still writes the LEF, and signoff extracts
and checks the GDS with Magic and Netgen.

The Liberty cells carry `dont_use`, since a synthesis tool would otherwise map
ordinary AND gates onto pulse-mode cells.

Each specify path of a Verilog model sits under the condition of its Liberty
arc, written exactly as the arc's `sdf_cond` (for A to X,
`if (B && ~A_N && ~B_N)`), because an annotating simulator matches an SDF
IOPATH with a COND only to a path with that condition. The unit test sdf-1.1
writes the SDF of a one-cell netlist with OpenSTA from each corner's Liberty
and finds every path of every model annotated. OpenSTA 3.1.0 also writes a
WIDTH entry of 0 for each input of these cells. The models carry no `$width`
check, so those entries annotate nothing.

## Sign-off

`signoff run signoff/skril.toml` is the project's sign-off. Its last line is
the verdict, and only **SIGNOFF PASS** means signed off. SIGNOFF OPEN means
that everything that failed is on the pending list `signoff/pending`, which
CI prints on every run. The specification is the locked
`signoff/skril.limits.toml`.

On srdr_and2_1 the drc, abutment, lvs, pex, lef, original, liberty, logic,
arcs, rebuilt and faults checks pass in the run that `make test` makes, and so
does every spec row of its pulse bench, its reset rule and the project's own
deck `benches/srdr_and2_1_cases.spice` (the second review's glitch and
late-input cases) at both corners, except fire_width_ps at ss_100C_1v60. That
row, and every row of the cells and block not built yet, stand open in
`signoff/pending`.

signoff's arcs check does not simulate the min_pulse_width entries of these
cells. It tries a pulse width only where the pulse leaves a lasting change in
the outputs, and a combinational model never shows one, so it lists the four
entries as not simulated. The pending row
`library:tool:min_pulse_width_unsimulated` keeps that open, and our own row
srdr_and2_1_fire_liberty_gap_ps stands in for it by holding each entry to the
bench's scan of the same input.

## Characterisation

`char/` writes one ngspice deck per cell and corner that loads the models once
and runs every arc, capacitance, leakage and pulse-width measurement in one
session on one thread. Arcs are characterised from DC-held inputs, with a
`when` on every arc that holds the complement rails of its side inputs low, and
with the slowest side state that the `when` allows. Tables are 5 slews (10 to
350 ps, 20 to 80%) by 5 loads (0.5 to 30 fF). Each input's min_pulse_width is
the narrowest pulse, scanned in 5 ps steps, from which every wider one drives
the output past 90% of vdd with the side inputs held. It is the bench's scan
of that input run in the characterisation deck, with the specification's
30 ps edges (10 to 90%), 2 fF on each output, and the bench's lead, time step
and stop time, all taken from `char/cells.tcl`. The project row
srdr_and2_1_fire_liberty_gap_ps holds the two to one scan step at both
corners.

The rising arc of each input is the evaluation edge. The falling arc is the
self-reset after the input falls: the input is held until the cell has
settled, with the precharge fighting the stack, and the table gives the delay
from the input's fall to the output's fall. In pulse operation the output
falls on its own through the cell's reset, width_ps after it rose (198 ps at
tt for a 150 ps input in the signoff run of `make test`). The falling arc
gives the output's fall only for an input held high past that reset, and then
the output falls that delay after the input.

Leakage is given for each of the nine legal states. A held state that
evaluates includes the precharge fight current, about 110 uA at tt, and the
partial code B alone draws about 27 uA through the st1 keeper.

Internal energy follows signoff's definition: what the supplies give over the
run, less their standing current at the end of the run, less half the load's
CV². In a held state that evaluates, the standing current is the fight
current, so the rise energy of an arc carries a negative term and the fall
energy a positive one, each proportional to the time before the edge. We
moved that time by 0.3 ns and the rise and fall energies moved by 22 fJ each
in opposite senses, while their sum stayed the same to 0.01 fJ. The sum is
what signoff compares, and it matches at both corners. It is not the energy
of a pulse-mode evaluation: it counts the fight current from the input's
edge to the start of the reset, and goes negative at slow slews and heavy
loads. The pulse-mode energy per evaluation comes from the cell's bench.

## Pulse and margin bench

`benches/gen.tcl` writes one ngspice deck per cell from the schedule in
`benches/bench.tcl`, and signoff runs it at both corners on the extracted
netlist. Every stimulus comes from the corner's parameters in the locked
specification (150 ps pulses at half swing with 30 ps edges, 2 ns periods,
2 fF on each rail). The deck only writes waveforms, and `benches/measure.tcl`
reads them back against the same schedule and prints the figures. A file that is
missing, garbled or stops short fails the run, while an edge the cell never
makes gives a failing value, so every figure always has a number.

The main run applies every complete code in a de Bruijn order, so that each
code follows every code once (17 evaluations on srdr_and2_1), then an idle
window, the partial codes A alone and B alone, the charge-sharing pair (B
without A, then A without B), and the vdd/2 glitch on A and B after an X
evaluation. A rail counts in a window when it rises through half swing there,
so a rail stuck high from the window before counts as nothing. Three more runs
follow in the same session: 10 us with every input at 10% of vdd, the spacer
state's operating point for leakage, and a scan of input pulses from 40 to
200 ps in 5 ps steps. The scan pulses each input with its side inputs held as
in characterisation, and each complete code with all its inputs pulsed.
fire_width_ps is the worst over both kinds.

| figure | how it is taken |
|---|---|
| energy_fj | supply energy over the 2 ns window of the worst complete code, the load included |
| width_ps, delay_ps | narrowest output pulse at half swing, and the longest delay from the inputs' to the output's half-swing crossing |
| share_internal_pct | st1 as the first input of each evaluation passes 10% of vdd, lowest over all evaluations |
| glitch_node_pct | dt 1 ns after the glitch's inputs are back at 0 |
| leak_pw | VPWR current at the all-low operating point |

The bench also prints the energy of each code (energy_code00_fj and so on) and
each scan's narrowest width (fire_a_ps, fire_code11_ps and so on).
`benches/reset_rule.tcl`, the bench srdr_and2_1_rule, solves the extracted
netlist at switch level and prints reset_rule = 1 only when rstb is the NOR of
X and X_N, directly or through one non-inverting buffer, and every pfet from
VPWR to dt, df or st1 is a keeper gated by an output rail or a precharge gated
by rstb. A project row beside the locked ones, energy_hand_ratio, holds the
bench's code 11 energy to C·V² of the
nets that swing in that evaluation (X with its load, dt, st1, rstb and nor1),
with each net's capacitance taken from the extracted netlist's wiring and the
kit's tt gate and junction values. At tt the hand sum is 61.4 fJ against the
bench's 69.2 fJ, the rest being the precharge fight and the inverters'
crowbar current, and the row allows 0.75 to 1.5.

### Planted faults

Each fault is a patch under `tests/faults/` that changes the schematic, the
CDL and the layout together, so LVS still matches, and signoff's faults check
plants it in a copy and expects a row to fail.

| fault | row that catches it | value in the faults check of `make test` |
|---|---|---|
| keepers of dt and st1 gated by VPWR | glitch_node_pct at tt | 80.7% (99.999% with the keepers) |
| secondary precharge of st1 gated by VPWR | reset_rule | 0 |
| reset NOR replaced by an inverter of X | rest_pct | 100% |
| the same | rails_min | 0 |

The secondary precharge fault was meant to fail share_internal_pct, and it
does not, because the st1 keeper refills st1 well within the period. In a
`signoff sim` run of srdr_and2_1_tb on a copy with the patch applied, st1
started every evaluation at 100.01% of vdd at both corners. That miss stands
in `signoff/pending`. In the layout the st1 keeper's gate and
the secondary precharge's gate share their poly and contact with a
neighbour's, so two of the patches move part of the cell and add a site in
the copy.

## Results

| figure | srdr_and2_1 | hs and2_1 | run |
|---|---|---|---|
| area (um²) | 20.78 | 7.99 | `make compare`, from the LEF size |
| rise delay A to X, 30 ps slew (20 to 80%), 2 fF, tt (ps) | 133.6 | 66.1 | `make compare`, from the typical Liberty |
| fall delay A to X, same point (ps) | 135.0 | 75.5 | `make compare` |
| input capacitance of A, tt (fF) | 1.27 | 2.40 | `make compare` |
| leakage, all inputs low, tt (nW) | 0.035 | 0.138 | `make compare` |
| min_pulse_width of A, A_N, B, B_N at tt (ps) | 70, 90, 85, 90 | | `make`, Liberty at tt_025C_1v80 |
| min_pulse_width of A, A_N, B, B_N at ss (ps) | 90, 125, 120, 130 | | `make`, Liberty at ss_100C_1v60 |
| energy per evaluation, worst code, tt (fJ) | 69.2 | 27.8 | `make compare`, from the pulse bench in the signoff run of `make test`; hs: one full output pulse |
| energy of codes 00, 01, 10, 11 at tt (fJ) | 50.6, 65.0, 51.1, 69.2 | | the same run, srdr_and2_1_tb's post.log |
| output pulse width for a 150 ps input, tt and ss (ps) | 198, 324 | | the same run |
| evaluation delay, 30 ps edges, tt (ps) | 145 | 66 | `make compare`; hs from its Liberty |
| spacer leakage, tt (pW) | 35.0 | 138.5 | `make compare` |
| fire_width_ps at tt and ss (ps) | 90, 130 | | the same run, against 110 |

srdr_and2_1 gives both rails of its result, so it does the work of an AND and
an OR, and its delay includes no clocking overhead. Its energy per evaluation
is still 2.5 times that of one static output pulse of hs and2_1, which the
sizing study is to cut. The run times are in `reports/runtime.md`, and the
review of the plan is in `doc/design_review.rst`.
