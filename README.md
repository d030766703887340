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
| srdr_and2_1 | A, A_N, B, B_N -> X, X_N | X = A·B, X_N = A_N + B_N | every view and its benches, every row of the cell met at both corners |
| srdr_xor2_1 | A, A_N, B, B_N -> X, X_N | X = A·B_N + A_N·B, X_N = A·B + A_N·B_N | every view and its benches, every row of the cell met at both corners but four of its chain bench, listed in `signoff/pending` |
| srdr_ao21_1 | A1, A1_N, A2, A2_N, B1, B1_N -> X, X_N | X = B1 + A1·A2, X_N = B1_N·(A1_N + A2_N) | every view and its benches, every row of the cell met at both corners but chain_energy_ratio, listed in `signoff/pending` |
| srdr_stretch_1 | A, D, D_N, RESET_B -> X | X sets on a rising edge of A, and clears on a pulse of D or D_N or while RESET_B is low | every view and its bench |

The other cells of the plan (the drive and entry cells, the
capture latch and the clocked domino cell) and the 4-bit block are listed in
`signoff/pending` until they are built.

## How srdr_and2_1 works

Each rail has a dynamic node (dt for X, df for X_N) with a pfet_01v8_hvt
precharge gated by rstb, a keeper gated by the rail's output, and a HI-skew
output inverter. rstb is the NOR of X and X_N. In the idle state both nodes are
high and rstb is high. When a complete code arrives, one pull-down discharges
its node and that output rises, rstb falls, both nodes precharge, the output
falls and rstb returns high. The pull-downs overpower the precharge, so a
held input leaves the cell settled with a static fight current rather than
ringing. The stack node st1 has a precharge gated by rstb and a refill that
works only while A and B are both low.

| device | W/L (um) | why |
|---|---|---|
| A over B stack (nfet_01v8) | 0.84/0.15 over 1.05/0.15 | B's pulse with A held high discharges st1 and dt together |
| A_N, B_N pull-downs | 0.55/0.15 | one device each, into 15 fF |
| precharges of dt, df and st1 | 0.42/0.15 | minimum |
| dt keeper | 0.42/0.15 gated by X, in series with 0.42/0.75 gated by VGND | weak, with a minimum gate on X |
| df keeper | 0.42/0.3 | holds df when the glitch lands on A_N and B_N together |
| st1 refill | 0.63/0.15 gated by B, in series with 0.63/0.15 gated by A | fills st1 after a bottom input that falls late, and never fights an input |
| output inverters | pfet 1.68/0.15 in two fingers, nfet 0.42/0.15 | HI-skew, full pulses into 15 fF |
| reset NOR | 0.42/0.15 | minimum |

`doc/sizing.rst` tells how these sizes were found, step by step with the run
of each, and gives the logical-effort path, the rstb loop and the energy
budget by node. The df keeper and the st1 refill answer the second review of
the plan, whose cases and our simulations are in `doc/design_review.rst`. One
pfet_01v8_hvt bin (W = 0.42 um with L from 0.45 to 0.6 um) fails the corner
models' parameter check at ss, so no device uses those lengths.

## How srdr_xor2_1 and srdr_ao21_1 differ

Both cells copy the stage of srdr_and2_1: the same precharges, output
inverters, reset NOR and keeper forms, with the pull-downs and the stack-node
devices their functions need.

srdr_xor2_1 is the p and sum gate, with the merged pull-down of the adder
paper's sum gate (section 3, Figure 3). A and A_N are the bottom devices, and
each of their drains, st1 and sf1, is shared by one path of each rail. B_N
and B join dt to st1 and sf1, and B and B_N join df to them, so the cell has
six pull-down devices where two separate rails would need eight. Both rails
are two-high stacks, so both keepers take the weak form of the dt keeper of
srdr_and2_1. st1 and sf1 each have a precharge gated by rstb and a refill
that works only while A (or A_N) and both B and B_N are low. The two refills
share their B and B_N devices, since A and A_N never discharge st1 and sf1
at the same time.

srdr_ao21_1 is the carry and gg gate. X has B1 as a single device beside the
stack A1 over A2, so B1 fires X on its own, which is how a carry completes
on a generate without waiting for the lower carry. X_N is built as two
stacks, A1_N over B1_N and A2_N over B1_N, each with its own stack node (sf1
and sf2) and its own refill gated by both inputs of that stack. A single
stack B1_N over A1_N and A2_N in parallel would need a refill of three series
devices, one gated by each input, and in a schematic probe with lumped wiring
such a refill left the stack node at 61% of vdd at ss 225 ps after a late
A1_N. B1 is a single device against the dt keeper, so the keeper is
stronger than in the other cells: its series device is 0.15 um long. With it
at 0.4 um, the glitch on B1, A1 and A2 together took X to 15.1% of vdd at tt
in the first drawing, and edits of that drawing's extracted netlist gave
7.3% at 0.3 um and 1.8% at 0.15 um, while fire_width_ps at ss went from 100
to 90 ps and no row of the cell got worse.

| device | srdr_xor2_1 W/L (um) | srdr_ao21_1 W/L (um) |
|---|---|---|
| bottom devices | A, A_N 1.05/0.15 | A2 1.05/0.15, B1_N 1.05/0.15 twice |
| top devices | B, B_N 0.84/0.15, two each | A1 0.84/0.15, A1_N and A2_N 0.84/0.15 |
| single device | | B1 0.84/0.15 |
| dt keeper | 0.42/0.15 by X in series with 0.42/0.75 by VGND | 0.42/0.15 by X in series with 0.42/0.15 by VGND |
| df keeper | 0.42/0.15 by X_N in series with 0.42/0.75 by VGND | as srdr_xor2_1 |
| stack-node precharges | st1, sf1 0.42/0.15 | st1, sf1, sf2 0.42/0.15 |
| refills | B and B_N 1.68/0.15 in two fingers, then A or A_N 1.26/0.15 (drawn 1.255 um wide, the tallest diffusion that fits the row, within LVS's 1%) | st1: A1 then A2, 0.84/0.15; sf1, sf2: A1_N or A2_N then B1_N, 0.84/0.15 |
| outputs, precharges of dt and df, reset NOR | as srdr_and2_1 | as srdr_and2_1 |

The bench entries in `benches/bench.tcl` name each cell's stack nodes with the
rails they feed and the inputs of their paths, which the reset rule reads, and
the glitches and late cases of its case bench.

## How srdr_stretch_1 works

The stretcher holds an early operand for a consumer whose other inputs come
late, as in the adder paper's Figure 4. A rising edge of A sets X, and X
stays high until the consumer's output pair, wired to D and D_N, fires and
releases it. RESET_B clears it at power-up. It is static CMOS: a latch with
an arming latch in front, not an SRDR stage.

| pin | direction | function |
|---|---|---|
| A | input | sets X on its rising edge, once per pulse |
| D, D_N | input | a pulse on either clears X (the consumer's outputs) |
| RESET_B | input | clears X while low |
| X | output | the stretched operand |

The release NOR makes clrb, which is low while D, D_N or the inverse of
RESET_B is high. The arming latch is a pair of NAND2s. arm is high while A is
low, and falls if a release comes while A is still high, so the cell sets
only once per A pulse (DR4). The set-reset gate pulls xb low through A, arm
and clrb, holds it through the feedback inverter's xf and clrb, and lets clrb
pull it high, so the clear wins over the set. X is xb inverted.

| device | W/L (um) | why |
|---|---|---|
| set stack A, arm, clrb (nfet_01v8) | 1.05/0.15, 1.05/0.15, 0.84/0.15 | a three-high stack that must latch within a 150 ps A pulse at ss |
| feedback inverter | pfet 0.84/0.15, nfet 0.42/0.15 | xf must turn the hold branch on before A falls |
| release pull-up Mc1, gated by clrb | 1.26/0.15 in two fingers | the release from D within 300 ps at ss |
| release NOR pfets: rst, D_N, D | 1.26/0.15 in two fingers, 0.84/0.15, 0.84/0.15 | clrb must rise quickly after a release, or the next A is lost (the recovery) |
| release NOR nfets on D and D_N | 0.84/0.15 | the release |
| output inverter | pfet 0.84/0.15, nfet 0.55/0.15 | X into an SRDR input with its wire, with little load on xb |
| reset inverter, the rst nfet of the NOR, arming NANDs, hold branch | 0.42/0.15 | minimum |

The Liberty model is an ff group clocked on A with next_state "1" and clear
"D|D_N|!RESET_B", which is what the circuit does in every DC state. Before
the layout was drawn we tried it in signoff, OpenSTA and Yosys, and
`reports/stretch_model_trial.md` records what each said. The Liberty gives
the set from A (rising_edge), the clears from D, D_N and RESET_B, the
minimum pulse widths of A (high and low), D, D_N and RESET_B, and the
recovery and removal of each clear pin against A. A rising A is ignored
until clrb has risen again after a clear, so each recovery is a few hundred
ps and each removal is the same offset with the sign turned, negative. The
Verilog model writes the pair in one `$recrem`. `doc/sizing.rst` tells how
the devices were sized.

## Building and testing

The project needs the tools of the chip machine image: `signoff` (the
project's sign-off command), ngspice 45, xschem, Magic, Netgen, KLayout with its
Python module, OpenSTA (`sta`), Yosys, the sky130A PDK in `$PDK_ROOT` and
OpenROAD-flow-scripts in `$FLOW_HOME` (for the sky130hs platform files).
`.ci/run` checks for them and installs the Debian packages it needs.

```
make          # every view from source into build/
make test     # the unit tests, signoff run signoff/skril.toml, our power checks, then make rules
```

`make views` copies the built CDL, LEF, Liberty and Verilog into `views/` and
the bench decks into `benches/`, where they are committed, and `make compare`
writes `reports/hs_comparison.md` from the Liberty files and the last signoff
run. `make cases` copies `tests/cases/srdr_and2_1_tt_025C_1v80.results` and
`.transitions`, the characterisation results and max_transition search that
the unit tests read, which `make` writes from the schematic netlist
`build/cdl/srdr_and2_1.cdl` so that they need no layout. signoff's rebuilt
check holds the committed views, decks and case files to the ones just
built.

| view | source | made by |
|---|---|---|
| schematic and symbol | `cells/CELL/CELL.sch`, `.sym` | xschem |
| CDL | schematic | `scripts/xschem/netlist.tcl` into `views/cdl/` |
| layout | `cells/CELL/CELL.mag` | Magic, in the sky130A technology |
| GDS | `.mag` | `scripts/magic/gds.tcl` into `build/gds/` |
| LEF | `.mag` and symbol | `scripts/magic/lef.tcl` into `views/lef/` |
| extracted netlist | GDS | `signoff extract`, in `build/extracted/` |
| Liberty | extracted netlist | `char/` into `views/lib/skril__CORNER.lib` |
| Verilog | typical Liberty | `char/verilog.tcl` into `views/verilog/`, each path under its arc's condition |
| pulse bench | `benches/bench.tcl` | `benches/gen.tcl` into `benches/CELL_tb.spice` |
| case bench | the cell's glitches and late cases in `benches/bench.tcl` | `benches/cases.tcl` into `benches/CELL_cases.spice` |
| benches and rows of each cell in our configuration | `signoff/rows.tcl` | `signoff/rows.tcl` into `signoff/skril.cells.toml`, which `signoff/skril.toml` includes |
| limits bench | the Liberty of the corner | `benches/limits.tcl`, written and run in signoff's run folder |

### Layout

Each cell is a Magic .mag in the sky130A technology, and it is the only
layout source. srdr_and2_1's .mag began as the GDS of the KLayout generator
that drew the cell up to commit efb50d2, read into Magic, with its labels,
ports and properties then written onto it. To open a cell for editing, from
the top of the repository:

```
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/srdr_and2_1/srdr_and2_1.mag
```

The devices are drawn as Magic's standard-cell types (scnmos and scpmoshvt),
and every signal port is an flabel on locali whose centre is a crossing of the
li1 pin tracks, with the port number, class and use of the xschem symbol's
pin. `scripts/magic/lef.tcl` refuses a .mag whose ports differ from the
symbol's pins. Only ports carry labels, because the template test takes every
label on li1 for a pin and wants it on a track crossing. The cell's properties carry the rest of the row template.

| property | value for srdr_and2_1 (Magic units of 5 nm) | in the GDS |
|---|---|---|
| FIXED_BBOX | 0 0 1632 666, the cell boundary | prBoundary 235/4, and the LEF size |
| MASKHINTS_NSDM | 0 -38 1632 332 | nsdm 93/44, full width below the n-well edge |
| MASKHINTS_PSDM | 0 332 1632 704 | psdm 94/20, full width over the n-well |
| MASKHINTS_HVTP | 0 332 1632 704 | hvtp 78/44, as psdm |
| MASKHINTS_STDCELL | 0 0 1632 666 | areaid.standardc 81/4 |
| LEFclass, LEFsite, LEFsymmetry | CORE, unit, X Y | the LEF macro |

Magic derives nsdm, psdm and hvtp around the devices on its own, and the mask
hints add the template's full-width bands to them, so cells abut with no
implant notch. A new cell takes the same properties with its own width. Write
them into the properties section of the .mag as text, because in Magic
8.3.629 the command `property MASKHINTS_NSDM "0 -38 1632 332"` left the
property empty, in the cell and in the file it saved. When Magic 8.3.629
loads a cell it prints "Mask-hint property number of values is not divisible
by four. Truncated." once for each hint, and it still reads every rectangle
whole. The template test (`tests/template.test`) writes the GDS with
`scripts/magic/gds.tcl` and checks its rails, well, bands and pin labels
against the template.

signoff extracts and checks the GDS that Magic writes, with Magic and Netgen
and the kit's KLayout deck, and it runs DRC on each cell between the row's tap
cells. Magic's own DRC (style drc(full)) on a cell alone reports only the tap
rules nwell.4, LU.2 and LU.3, since our cells have no taps of their own.

The kit's deck that signoff runs, sky130A_mr.drc, does not code rule poly.7,
which wants diffusion to reach 0.25 um beyond each side of a gate. The kit's
other KLayout deck, sky130A.lydrc, codes it among rules that it leaves off by
default. `make rules` runs poly.7 as that deck writes it on the GDS of every
cell (`tech/kit_rules.drc` and `tech/kit_rules.tcl`), and `make test` ends
with it. Any marker fails the cell, and so does a run that sees no gate or
writes no report for the rule. Every cell passes it in the run that `make
test` makes.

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

On srdr_and2_1, srdr_xor2_1, srdr_ao21_1 and srdr_stretch_1 the drc,
abutment, lvs, pex, lef, original, liberty, logic, arcs, rebuilt and faults
checks pass in the run that `make test` makes, and every row of the
stretcher's bench passes at both corners. The stretcher's faults entry
`stretch_loop_cut` is caught by hold_pct. On the SRDR cells every spec row
of their pulse benches, limits benches, reset rules and case benches passes
(`benches/CELL_cases.spice`, the second review's glitch and late-input cases)
at both corners. Of the chain benches, srdr_and2_1 and srdr_ao21_1 meet every
row but chain_energy_ratio, and srdr_xor2_1 misses chain_peak_pct,
chain_rest_pct, chain_slew_margin_ps and chain_energy_ratio, because its
first stage drives more than max_capacitance in the wire run (see Chain
bench below). Each miss stands open in `signoff/pending` with its values.
Every row of the cells and block not built yet stands open there too.

signoff compares our Liberty's energy and leakage with its own simulation
from held-input ramps. On the first srdr_and2_1 those ramps gave about half
of the pulse-mode tables, and `[models] differs` in `signoff/skril.toml`
stopped the comparison. On the sized srdr_and2_1 they came within its
tolerance (from A to X at 10 ps and 0.5 fF, 55.0 fJ at tt and 44.7 fJ at ss
against 62.0 and 46.8 fJ in the Liberty), and so they do on srdr_ao21_1, but
not on srdr_xor2_1. There a held top device keeps a dynamic node joined to
the shared stack node, and the ramps gave 43.7 fJ from A to X_N at tt against
70.9 fJ in the Liberty, in a run of the arcs check without `differs`.
`differs` names energy again with those numbers, and leakage is
still compared. It applies to the whole library, so `make power`, the last
step of `make test`, holds every cell's power model to its own bench (see
Power model below).

On the stretcher, signoff's arcs check simulates every recovery, removal
and pulse width of the Liberty and finds the cell working at each. Where it
also tries a value 30% short, the cell fails there, as it should. It does not simulate the energy of X ("no allowed
input sequence shows them"), and `make power` holds the stretcher's set,
release and input-fall energies, with the load's C·V², to the bench's
energy_fj instead.

signoff's arcs check does not simulate the min_pulse_width entries of the
SRDR cells. It tries a pulse width only where the pulse leaves a lasting change in
the outputs, and a combinational model never shows one, so it lists the
fourteen entries as not simulated. The pending row
`library:tool:min_pulse_width_unsimulated` keeps that open, and our own rows
CELL_fire_liberty_gap_ps stand in for it by holding each entry to a second
scan of the same input in the limits bench. signoff does not judge
max_capacitance or max_transition either, and the limits bench holds both to
a second simulation (see Limits bench below).

## Characterisation

`char/` characterises each cell and corner in two ngspice decks, each of which
loads the models once and runs on one thread. The first runs every arc,
energy, capacitance and leakage measurement and the drive runs, and the second
the runs that need each output's max_capacitance, which the drive runs give.
Arcs are characterised from DC-held inputs, with a `when` on every arc that
holds the complement rails of its side inputs low, and with the slowest side
state that the `when` allows. Tables are 5 slews (10 to 350 ps, 20 to 80%) by
5 loads (0.5, 2, 5, 15 and 30 fF), so that the drive loads of the _1 and _2
cells are grid points.

A cell evaluates only while its whole code is present, so the pulses of one
code must all be high together for at least the min_pulse_width of each of
its inputs. Pulses that overlap by less can give a runt or no pulse. The
arcs hold the side inputs, and STA does not check this overlap, so an
operand that arrives early is held with srdr_stretch_1.

The pin limits all count a full pulse, which is a firing rail that passes 90%
of vdd and outputs that are back under 10% of vdd at the end of the 2 ns
period. A pulse that only completes the cycle at a lower peak does not count,
because the next stage may not fire on it.

| limit | how it is measured |
|---|---|
| max_capacitance of an output | the heaviest table load up to which every code that fires the output gives a full pulse, on the specification's pulse (150 ps at half swing, 30 ps edges from 10 to 90%) with that load on each output |
| min_pulse_width of an input | the narrowest pulse, scanned from 40 to 200 ps in 5 ps steps, from which every wider one gives a full pulse with the side inputs held, at the specification's edges and with each output at its max_capacitance |
| max_transition of an input | the largest slew, found by bisection to 5 ps between the table's 10 and 350 ps, at which every code that pulses the input gives a full pulse into max_capacitance, first with the input alone at that slew and the code's other inputs at the specification's edges, then with every input of the code at its own limit |

The pulse-width scan is the bench's scan of the same input, with the bench's
lead, time step and stop time, all taken from `char/cells.tcl`. The Liberty
writer refuses a results file whose pulse or transition runs were made at a
load other than the max_capacitance that its drive runs give.

#### max_transition

Inside a block every SRDR input is driven by another SRDR output, and no
output is narrower than its cell's loop width. That is the cell's output
width at half swing when each input is pulsed at its own min_pulse_width into
the lightest table load, 0.5 fF. So the max_transition runs pulse the inputs
the way an upstream cell would. Each test pulse has a flat top at vdd and is as
wide at half swing as the narrowest loop width over the library's SRDR cells
at that corner, or as its full ramp where the ramp is longer. All pulses of a
run cross half swing together. `char/run.tcl` takes the loop runs in a third
deck after the pulse scans, and `char/transition.tcl` runs the search, one
ngspice deck per round of the bisection, after every cell's results at the
corner are in. It writes each run and each limit into `transitions.txt`
beside the cell's results, and the Liberty writer takes a limit only where
that file holds a passing run of every code with the input at the limit and
one with all the code's inputs at theirs. The Liberty names each cell's loop
width and the test pulse in comments before the cells, where the limits
bench reads them.

| corner | loop width of srdr_and2_1 | test pulse | max_transition of every input |
|---|---|---|---|
| tt | 192.4 ps (B to X) | 192 ps | 0.35 ns |
| ss | 317.5 ps (B to X) | 317 ps | 0.35 ns |

These are the Liberty files that `make` writes. srdr_and2_1 gives a full
pulse with every input at 350 ps, the table's heaviest slew, at both
corners, so the search ends in its first round. We do not search past the
table, since OpenSTA would then extrapolate the delay tables. The first
definition took a 150 ps pulse at every slew, which cannot reach vdd on a
slow ramp, and gave 0.06 ns on every input, while one srdr_and2_1 driving
another put 70 ps on the next cell's A at tt and 116 ps at ss. The unit
test `chain-1.2` runs that case in OpenSTA on the committed Liberty of both
corners and now finds every slew within its limit. The schematic netlist,
with no wiring to slow it, has a loop width of 116 ps at tt, and its search
in `tests/cases/srdr_and2_1_tt_025C_1v80.transitions` does bisect, ending at
0.12 ns on A and 0.021 ns on B. The unit test `pulse-1.3` runs those limits
again in a deck of its own and finds every code full at them and some code
short of full 5 ps past each limit below 350 ps.

The rising arc of each input is the evaluation edge. The falling arc is the
self-reset after the input falls: the input is held until the cell has
settled, with the precharge fighting the stack, and the table gives the delay
from the input's fall to the output's fall. In pulse operation the output
falls on its own through the cell's reset, width_ps after it rose (234 ps at
tt for a 150 ps input in the signoff run of `make test`). The falling arc
gives the output's fall only for an input held high past that reset, and then
the output falls that delay after the input.

### Stretcher

`char/stretch.tcl` characterises srdr_stretch_1 in one ngspice session and
its leakage in a second. Each run first releases RESET_B and, for the clear
arcs, sets the latch with an A pulse, then times the measured edge over the
table's slews and loads. A clear arc keeps the slower of its two side
states, A low or A high. The set (A rising) and the release (D or D_N
rising) give the internal power on X, and the falls of A and D, which X does
not follow, give the input pins' own internal power. Leakage comes from an
operating point with each latch state held by `.nodeset`. Each pulse width,
recovery and removal is bisected inside ngspice at the 50 ps quick slew down
to 1 ps, from an end where the cell fails to one where it works, and written
5% above the edge found, at least 2 ps. A search that is not bracketed at its
two ends stops the characterisation.

### Power model

The power model describes pulse operation, since that is how the cells are
used and what a power tool adds up. For each arc and each slew and load of the
table, the deck runs one evaluation from the spacer state: the related input
and the side inputs that complete its code (B for A to X, B for A_N to X_N)
get the same pulse, the table's ramp up, a flat top and the same ramp down.
The flat top makes the pulse 150 ps wide at half swing, the specification's
width, where the ramp allows it. At 150 and 350 ps slews the ramps alone are
250 and 583 ps, so those pulses have no flat top and still reach vdd. The
supply charge is split where rstb falls. rise_power is the firing phase up to
that moment and fall_power the self-reset phase after it, each less the
standing current at the end of the run and less the charge the load took from
the supply while the output rose in that phase, which over both phases is the
load's C·V². The unit tests hold the phases of a switch-level test cell to
C·V² of its nodes within 5% (energy-1.1), move the deck's lead time by 0.3 ns
and find no figure moving by 1 fJ (energy-1.2), and check that every energy
stimulus reaches vdd at its width (deck-1.6).

At tt the A to X arc at 22.5 ps and 2 fF gives 17.8 fJ before rstb falls and
41.6 fJ after it, 65.9 fJ with the load, and the self-reset phase grows to
96 fJ at the 350 ps slew (the Liberty that `make` writes), where the input stays high long after the cell has
fired and the precharge fights the stack meanwhile.

The energy tables of an output stop at its max_capacitance, since beyond it
the cell gives no full pulse in pulse operation. The writer fails on an
energy run within that range in which rstb never falls, because such a run
has not evaluated.

The cell leakage is that of the all-low spacer state, in which the cell rests
between evaluations. A held state that evaluates draws the precharge fight
current, about 110 uA at tt, which belongs to an evaluation and not to
leakage. Listed as leakage states, those made OpenSTA report 55 uW for one
srdr_and2_1 at its default activity.

`make power` runs `char/power.tcl` on the committed Liberty and the bench
figures of the signoff run just made, for every cell and corner.

| item | model | bench | limit |
|---|---|---|---|
| rise_power | the arc with the greatest rise plus fall energy at the bench's 22.5 ps slew and 2 fF | energy_fire_fj of the evaluation that sets energy_fj | 10% |
| fall_power | the same arc | energy_reset_fj of that evaluation | 10% |
| energy | rise_power plus fall_power plus the load's C·V² | energy_fj | 10% |
| chain_check, tt only | the chain bench's one stage driven as the pulse bench drives code 11, chain_check_fj | energy_code11_fj | 5% |
| leakage | cell_leakage_power | leak_pw | 10% |
| report_power, tt only | OpenSTA's total for a one-cell netlist given the bench's activity | power_uw, the mean VPWR power over the main run's evaluations | 20% |

OpenSTA adds up the mean of rise and fall energy for each output transition,
so its total does not change when the two tables are swapped, and the leakage
is too small to show in it. The separate rise, fall and leakage items catch
those, and `tests/power_faults.tcl`, which `make power` runs next, plants two
patches of `char/liberty.tcl` in a copy (`tests/faults/power_tables_swapped.patch`
and `tests/faults/leakage_doubled.patch`), writes the Liberty again from the
characterisation results, and fails unless the power check fails the swapped
rise and fall items and the doubled leakage at every corner. A miss of the
power check can stand as a `library:miss:power/CELL/CORNER/ITEM` row in
`signoff/pending`, and a listed row that no longer fails is an error.

| item, run of `make power` in CI | tt model | tt bench | ss model | ss bench |
|---|---|---|---|---|
| rise_power, A to X (fJ) | 17.79 | 17.77 | 19.83 | 19.81 |
| fall_power, A to X (fJ) | 41.61 | 41.59 | 26.13 | 26.14 |
| energy with the load (fJ) | 65.88 | 66.08 | 51.07 | 51.28 |
| leakage (pW) | 47.04 | 47.04 | 51.36 | 55.53 |
| report_power (uW) | 30.85 | 30.66 | | |
| chain_check, the chain bench's stage driven as code 11, against energy_code11_fj (fJ) | 66.08 | 66.08 | | |

The Liberty's leakage at ss comes from the corner models that characterisation
loads and the bench's from signoff's, and they differ by 7.5% there. The
planted swap moves the rise item to 2.34 and the fall item to 0.43 of the
bench at tt (1.32 and 0.76 at ss), and the doubled leakage to 2.00 at tt and
1.85 at ss.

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
code follows every code once (17 evaluations on srdr_and2_1 and srdr_xor2_1,
65 on srdr_ao21_1), then an idle window, the partial codes that decide no
output (A alone and B alone on srdr_and2_1), the codes that decide one output
before every pair has arrived (A_N alone and B_N alone on srdr_and2_1, B1
alone and seven more on srdr_ao21_1), the charge-sharing pair (on srdr_and2_1
B without A, then A without B), and the vdd/2 glitch on the deepest stack's
inputs after an evaluation of that stack. The early codes count as
evaluations, so each must fire its one rail. A rail counts in a window when it rises through half swing there,
so a rail stuck high from the window before counts as nothing. Four more runs
follow in the same session. The drive run replays the main run's first idle
window and its 17 evaluations with 15 fF on each output, the load that the
heaviest nets of a routed block put on a _1 cell. Then come 10 us with every
input at 10% of vdd, the spacer state's operating point for leakage, and a
scan of input pulses from 40 to 200 ps in 5 ps steps. The scan pulses each input with its side inputs held as
in characterisation, and each complete code with all its inputs pulsed.
fire_width_ps is the worst over both kinds.

| figure | how it is taken |
|---|---|
| energy_fj | supply energy over the 2 ns window of the costliest evaluation, the load included |
| energy_fire_fj, energy_reset_fj | that evaluation's supply energy before and after rstb falls, each less the load's charge in that phase |
| power_uw | mean VPWR power over the evaluation windows of the main run |
| width_ps, delay_ps | narrowest output pulse at half swing, and the longest delay from the inputs' to the output's half-swing crossing |
| drive_pct, drive_rest_pct | lowest peak of the firing rail over the evaluations of the drive run, and the highest output level at the end of their windows |
| share_internal_pct | the stack nodes (st1, and sf1 and sf2 where the cell has them) as the first input of each evaluation passes 10% of vdd, lowest over all evaluations and nodes |
| rstb_low_pct | lowest level of rstb in each evaluation of the main run, highest over the evaluations, which our own row holds to at most 10% of vdd so that the reset fully asserts |
| glitch_node_pct | the deepest stack's dynamic node (dt in all three cells) 1 ns after the glitch's inputs are back at 0 |
| leak_pw | VPWR current at the all-low operating point |

The bench also prints the energy of each code (energy_code00_fj and so on),
the lowest peak of each code in the drive run (drive_code00_pct and so on) and
each scan's narrowest width (fire_a_ps, fire_code11_ps and so on). The drive
run and the characteriser's drive runs are two simulations of the same
evaluations written by different code. At tt, code 10 into 15 fF peaks at
94.63% of vdd in the bench (the signoff run of `make test`) and at 94.63% in
the characterisation deck (`make`, `build/char/srdr_and2_1/tt_025C_1v80`).
`benches/reset_rule.tcl`, the bench srdr_and2_1_rule, solves the extracted
netlist at switch level and prints reset_rule = 1 only when rstb is the NOR of
X and X_N, directly or through one non-inverting buffer, and every chain of
pfets from VPWR to a dynamic or stack node is one of four kinds. Devices gated
by VGND count as always on and a device gated by VPWR turns its path off. Of
the rest, a precharge's devices are all gated by rstb, a keeper's by an
output rail that the node feeds (X for dt and for st1 of srdr_and2_1, either
rail for the shared st1 and sf1 of srdr_xor2_1), and a refill's by inputs of
the paths through the node, as the cell's bench entry lists them. Any other gate fails the rule, and the
line it prints names the device, its gate net and the path. So the dt keeper
(gated by X, in series with a device gated by VGND) and the st1 refill (A in
series with B) pass, while a series device gated from rstb through three or
four inverters fails (`rule-4.4`, `rule-4.5`). A project row beside the locked ones, energy_hand_ratio, holds the
bench's code 11 energy to C·V² of the
nets that swing in that evaluation (X with its load, dt, st1, rstb, nor1 and
the keeper's inner node kt),
with each net's capacitance taken from the extracted netlist's wiring and the
kit's tt gate and junction values. At tt the hand sum is 57.6 fJ against the
bench's 66.1 fJ, the rest being the precharge fight and the inverters'
crowbar current, and the row allows 0.75 to 1.5. `doc/sizing.rst` makes the
same sum for every code at both corners.

### Limits bench

`benches/limits.tcl`, the bench srdr_and2_1_limits, tries what the Liberty of
each corner promises in a simulation of its own. signoff runs it once for each
corner. It reads each output's max_capacitance, each input's max_transition
and min_pulse_width, the cell's loop width and the test pulse from
`views/lib/skril__CORNER.lib`, and writes a deck around signoff's model header
and extracted netlist with each output loaded by its max_capacitance. Every
complete code runs on the specification's pulse, then on the test pulse with
each of its inputs alone at its max_transition, and with all of them at
theirs. It then scans each input's narrowest firing pulse into the same
loads, as the characteriser does, and last pulses each input at its
min_pulse_width into 0.5 fF for the loop width.

| figure | how it is taken | tt | ss |
|---|---|---|---|
| limit_drive_pct | lowest peak of the firing rail over the code runs | 90.2% | 95.6% |
| limit_rest_pct | highest output level at the end of the code runs | 0.0% | 0.3% |
| fire_liberty_gap_ps | largest difference between an input's narrowest firing pulse and its min_pulse_width | 0 | 5 |
| loop_liberty_gap_ps | difference between the narrowest output pulse of the loop runs and the Liberty's loop width | 0.08 | 0.09 |

The values are those of the signoff run of `make test`, and the rows are in
`signoff/skril.toml`. The lowest peak at tt, 90.2%, is code 11 with A alone at
350 ps, where the 192 ps pulse on B is falling before A has reached vdd.

### Chain bench

No single-cell bench shows what a cell does to its neighbour's pulse, so
`benches/chain.tcl`, the bench CELL_chain, chains five copies of the
extracted cell through its first input pair. On srdr_and2_1 that is A and
A_N (X into the next A, X_N into the next A_N).
B is held high by a pulse that rises 300 ps before the first stage's input
and falls after the last stage has reset, the side code under which X
follows A and X_N follows A_N. Each stage has its own supply source. The
first stage gets the specification's pulse on A, then on A_N, and the bench
runs once with no wire and once with 12.5 fF of wire on each rail between
stages, which with the next input makes the drive load. The last stage's
rails carry the same wire and the Liberty's capacitance of the input they
would drive. For every stage and rail it prints the peak, the level at the
end of the 2 ns period that starts at the stage's own input, the 20 to 80%
rise at the next input, the width at half swing and the energy from the
stage's own supply over its period.

| figure | limit | tt | ss |
|---|---|---|---|
| chain_peak_pct, lowest firing peak | at least 90 | 94.5 | 96.0 |
| chain_rest_pct, highest level at the end of a stage's period | at most 10 | 0.0 | 0.1 |
| chain_slew_ps, largest slew at a driven input (ps) | printed | 130.2 | 178.5 |
| chain_slew_margin_ps, least max_transition less that slew (ps) | at least 0 | 219.8 | 171.5 |
| chain_energy_ratio, largest stage energy over the first stage's | at most 1.15 | 1.56 | 1.66 |
| chain_growth_ps, largest width increase from one stage to the next (ps) | printed | 63.9 | 118.9 |

| energy of stages 1 to 5 (fJ) | tt | ss |
|---|---|---|
| no wire, X | 91.6, 103.7, 116.2, 128.8, 141.1 | 71.3, 82.4, 93.8, 105.4, 116.6 |
| no wire, X_N | 81.9, 93.6, 105.2, 116.7, 127.9 | 63.8, 74.4, 84.9, 95.3, 105.6 |
| 12.5 fF of wire, X | 134.7, 144.5, 154.5, 164.9, 174.6 | 107.5, 118.8, 129.2, 139.5, 149.3 |
| 12.5 fF of wire, X_N | 127.0, 134.6, 140.8, 147.4, 153.7 | 100.8, 110.0, 117.4, 124.9, 132.0 |

The values are from the signoff run of `make test`. Widths grow from 245 to 497 ps at tt and
from 397 to 867 ps at ss with no wire. Each stage fights its wider input for
longer, since the precharge pulls against a pull-down that the input still
holds on, and chain_energy_ratio misses its limit at both corners. The row
stays open in `signoff/pending` for the stage study. The first stage already
draws 91.6 fJ against the pulse bench's 66.1 fJ for code 11, because B stays
high through the reset and the st1 precharge fights B's device while rstb is
low. In a one-stage probe on the extracted netlist at tt, with A pulsed as in
the specification and 2 fF on each output, the stage drew 94.8 fJ over 2 ns
with B held from before A until after the reset, 64.0 fJ with the same
stimulus and the st1 precharge's gate tied to VPWR, and 66.1 fJ with B pulsed
as in code 11. In a block a stretched side input is held in just this way.

srdr_xor2_1_chain runs through A and A_N with B_N held, and srdr_ao21_1_chain
through A1 and A1_N with A2 and B1_N held, the side codes under which X
follows the chained input. srdr_ao21_1 meets every row but
chain_energy_ratio: its stages fire at 97.2% of vdd or more, and draw 171.1
to 287.2 fJ on X at tt with no wire against 90.8 fJ for code 110 on the pulse
bench, since the held A2 and B1_N keep st1, sf1 and sf2 discharged while the
precharges of all three and of dt pull against them. srdr_xor2_1's first
stage fails in the wire run. Its X drives the wire and the next A, 3.45 fF at
tt, so 16 fF against its max_capacitance of 15 fF, from the specification's
150 ps pulse, while A's min_pulse_width into 15 fF is already 135 ps at tt and
155 ps at ss. It peaks at 67.8% of vdd at tt and does not fire at ss, the
stages after it see a runt or nothing, and with no wire its X at ss peaks at
79.9%, while stages 2 to 5 of that run peak at 103 to 105% of vdd at both
corners. These four rows of srdr_xor2_1 stand in `signoff/pending` with
their values.

| figure, signoff run of `make test` | srdr_xor2_1 tt | srdr_xor2_1 ss | srdr_ao21_1 tt | srdr_ao21_1 ss |
|---|---|---|---|---|
| chain_peak_pct | 67.8 | -0.0 | 97.2 | 97.8 |
| chain_rest_pct | 0.0 | 17.9 | 0.0 | 0.2 |
| chain_slew_margin_ps | -1650 | -1650 | 227.9 | 181.5 |
| chain_energy_ratio | 1.35 | 1.53 | 1.69 | 1.81 |
| chain_growth_ps | 67.6 | 106.5 | 73.9 | 137.1 |
| energy of stages 1 and 5, no wire, X (fJ) | 93.1, 122.2 | 67.3, 103.2 | 171.1, 287.2 | 134.3, 238.6 |

A last run in the same deck drives one stage as the pulse bench drives its
deepest code (11 on srdr_and2_1), with 2 fF on each output, and prints
chain_check_fj. `make power` holds it
to the pulse bench's energy_code11_fj at tt within 5%, which ties the chain's
energies to the pulse bench's, and `tests/chain.test` holds the chain's slew
measure to an ngspice ramp of known slew within 1 ps.

### Stretcher bench

`benches/stretch.tcl` writes `benches/srdr_stretch_1_tb.spice`, and
`benches/stretch_measure.tcl` reads its waveforms back. One stretcher, xdut,
runs a fixed list of 2 ns windows twice, once with its latch set at power-up
and once clear by `.ic`, each starting with RESET_B low for 1 ns. The
windows set X with the specification's 150 ps A pulse and release it by D,
by D_N and by RESET_B, hold A high for 1.2 ns while D or D_N releases X,
bring an A pulse while a clear is held across it, release with no A, and
release at 300 ps, 1 and 1.3 ns after A. Beside it, two stretchers feed A
and A_N of an srdr_xor2_1 whose outputs are their D and D_N, and B or B_N
comes 600 ps after the operand, over every code twice and again with the
operand held past the xor's evaluation.

| figure | meaning |
|---|---|
| evals | A pulses on xdut |
| wrong | events after which X is not the stretched value |
| hold_pct | lowest X from its first crossing of 90% of vdd until the release |
| release_ps | greatest delay from D or D_N crossing half swing to X below half swing |
| idle_pct, rest_pct | highest X with no A pulse after RESET_B, and at the end of each window |
| extra | settings of X beyond one per A pulse |
| pair_wrong, pair_extra | xor2 evaluations that disagree with the function, and its extra pulses |
| energy_fj | supply energy of a set and a release into 2 fF, less leakage |
| energy_hand_fj, energy_hand_ratio | C·V² of the nets that swing once in that window, and energy_fj over it |
| leak_pw | leakage with X low |
| release_d_ps, release_d_n_ps, release_reset_b_ps | each release pin's greatest delay |

RESET_B is the power-up clear, so its low pulses here are 700 ps wide and
its delay is printed on its own rather than taken into release_ps, which
times the release by the consumer's pair. The narrowest RESET_B pulse is in
the Liberty (242 ps at tt, 418 ps at ss), well over the 150 ps of a
release.

### Planted faults

Each fault is a patch under `tests/faults/` that changes the schematic, the
CDL and the layout together, so LVS still matches, and signoff's faults check
plants it in a copy and expects a row to fail.

| fault | row that catches it | value in the faults check of `make test` |
|---|---|---|
| keeper of dt gated by VPWR | glitch_node_pct at tt | 85.6% (99.9% with the keeper) |
| secondary precharge of st1 gated by VPWR | reset_rule | 0 |
| reset NOR replaced by an inverter of X | rest_pct | 100% |
| the same | rails_min | 0 |
| pfet of the reset NOR gated by VGND instead of X, a ratioed NOR | reset_rule | 0 |
| dt precharge 0.3 um long instead of 0.15 | chain_rest_pct at ss | 41.3% |
| srdr_stretch_1's hold branch (Ms3 and Mh3) gated by VGND instead of xf, so X follows A | srdr_stretch_1_hold_pct | 0.004% at tt (97.6% or more drawn) |

The last two come from a random draw of single-device faults on the
extracted cell, whose survivors met every row at both corners. The ratioed
NOR still pulls rstb to about 3% of vdd, inside rstb_low_pct's 10%, so the
reset rule is what catches it, and its patch adds a site for Mr1 with its
gate tied to the VGND rail. Three more survivors stand as misses in
`signoff/pending`: the dt keeper's series device, the df precharge and the
X pull-down, each at twice its length. Once such a cell is characterised
again it meets every row, and only the limits bench's comparison with the
drawn cell's Liberty tells it apart.

The secondary precharge fault was meant to fail share_internal_pct, and it
does not, because the st1 refill fills st1 whenever A and B are both low. With
the same edit made to the extracted netlist (run `final_sp` of
`doc/sizing.rst`), st1 started every evaluation at 100.0% of vdd at both
corners. That miss stands in `signoff/pending`. In the layout the secondary
precharge's gate shares its poly and contact with Mpt's, so its patch moves
everything right of Mps1 two sites right in the copy's .mag, and most of the
file's rectangles change.

## Results

| figure | srdr_and2_1 | hs and2_1 | run |
|---|---|---|---|
| area (um²) | 27.17 | 7.99 | `make compare`, from the LEF size |
| rise delay A to X, 30 ps slew (20 to 80%), 2 fF, tt (ps) | 77.8 | 62.4 | `make compare`, from the typical Liberty |
| fall delay A to X, same point (ps) | 162.9 | 69.3 | `make compare` |
| input capacitance of A, tt (fF) | 2.57 | 2.40 | `make compare` |
| leakage, all inputs low, tt (nW) | 0.047 | 0.138 | `make compare` |
| max_capacitance of X and X_N at tt and ss (pF) | 0.015 | | `make`, Liberty of each corner |
| max_transition of every input at tt and ss (ns) | 0.35 | | `make`, Liberty of each corner |
| loop width at tt and ss (ps) | 192.4, 317.5 | | `make`, Liberty of each corner |
| energy of stages 1 and 5 in the chain with 12.5 fF of wire, X, tt (fJ) | 134.7, 174.6 | | the signoff run of `make test`, srdr_and2_1_chain |
| min_pulse_width of A, A_N, B, B_N at tt, into max_capacitance (ps) | 85, 95, 95, 95 | | `make`, Liberty at tt_025C_1v80 |
| min_pulse_width of A, A_N, B, B_N at ss, into max_capacitance (ps) | 95, 110, 100, 110 | | `make`, Liberty at ss_100C_1v60 |
| peak of the firing rail with 15 fF on each output, codes 00, 01, 10, 11 at tt (% of vdd) | 96.5, 95.1, 94.6, 95.3 | | the signoff run of `make test`, srdr_and2_1_tb's post.log, against 90 |
| the same at ss (% of vdd) | 98.9, 96.2, 95.6, 96.2 | | the same run |
| energy per evaluation, worst code, tt (fJ) | 66.1 | 27.8 | `make compare`, from the pulse bench in the signoff run of `make test`; hs: one full output pulse |
| energy of codes 00, 01, 10, 11 at tt (fJ) | 58.1, 65.1, 56.0, 66.1 | | the same run, srdr_and2_1_tb's post.log |
| energy of codes 00, 01, 10, 11 at ss (fJ) | 44.4, 50.8, 43.5, 51.3 | | the same run |
| output pulse width for a 150 ps input, tt and ss (ps) | 234, 376 | | the same run |
| evaluation delay, 30 ps edges, tt (ps) | 86 | 62 | `make compare`; hs from its Liberty |
| spacer leakage, tt (pW) | 47.0 | 138.5 | `make compare` |
| fire_width_ps at tt and ss (ps) | 60, 85 | | the same run, against 110 |

The hs delays of this table were 66.1 and 75.5 ps until this round, which
were those of hs and2_1's arc from B. The kit writes related_pin after a
timing group's delay tables, and the Verilog writer's reader, which
`doc/compare.tcl` used, filed each group's tables under the pin of the group
before. The comparison now reads the kit's delays with a reader of its own
that files a group only once it ends (`tests/compare.test`). Our own Liberty
writes related_pin first, so the Verilog models were not affected.

| figure | srdr_xor2_1 | hs xor2_1 | srdr_ao21_1 | hs a21o_1 | run |
|---|---|---|---|---|---|
| area (um²) | 39.96 | 12.79 | 38.36 | 11.19 | `make compare`, from the LEF size |
| energy per evaluation, worst code, tt (fJ) | 89.5 (code 01) | 38.5 | 90.8 (code 110) | 42.0 | `make compare`, from the pulse benches in the signoff run of `make test`; hs: one full output pulse |
| the same at ss (fJ) | 69.2 | | 72.4 | | the same run |
| energy of stages 1 to 5 in the chain, no wire, X, tt (fJ) | 93.1, 97.2, 105.0, 113.7, 122.2 | | 171.1, 200.5, 229.6, 258.8, 287.2 | | the same run, CELL_chain |
| evaluation delay, 30 ps edges, tt (ps) | 107 | 91 | 90 | 72 | `make compare`; hs from its Liberty, A to X when B is low and A1 to X |
| rise and fall delay A to X (A1 to X), 30 ps slew, 2 fF, tt (ps) | 104.1, 172.6 | 91.4, 101.7 | 81.6, 173.1 | 71.7, 107.2 | `make compare` |
| output pulse width for a 150 ps input, tt and ss (ps) | 267, 420 | | 261, 417 | | the signoff run of `make test` |
| spacer leakage, tt (pW) | 63.4 | 76.9 | 64.1 | 266.2 | `make compare` |
| input capacitance, tt (fF) | A 3.45, B 4.10 | A 5.21 | A1 2.19, B1 1.43, B1_N 6.02 | A1 2.39 | the typical Liberty |
| max_capacitance of X and X_N at tt and ss (pF) | 0.015 | | 0.015 | | `make`, Liberty of each corner |
| max_transition at tt and ss (ns) | A, A_N 0.35; B 0.159, 0.311; B_N 0.159, 0.319 | | 0.35 on every input | | `make`, Liberty of each corner |
| loop width at tt and ss (ps) | 223.1, 373.0 | | 203.1, 349.3 | | `make`, Liberty of each corner |
| drive_pct at tt and ss (% of vdd) | 95.1, 93.4 | | 97.8, 98.0 | | the signoff run of `make test`, against 90 |
| fire_width_ps at tt and ss (ps) | 75, 110 | | 65, 90 | | the same run, against 110 |

The stretcher's figures come from the typical and slow Liberty (delays at
22.5 ps input slew into 2 fF, as the Verilog models take them) and from its
bench in the signoff run of `make test`.

| figure | tt | ss | run |
|---|---|---|---|
| area (um²) | 31.97 | | the LEF size, 20 sites |
| set, A to X (ps) | 112 | 181 | `make`, Liberty of each corner |
| release, D and D_N to X (ps) | 172, 175 | 262, 267 | `make`, Liberty of each corner |
| clear, RESET_B to X (ps) | 356 | 582 | `make`, Liberty of each corner |
| input capacitance, A, D, D_N, RESET_B (fF) | 4.56, 2.70, 2.68, 2.06 | 4.48, 2.56, 2.54, 2.03 | `make`, Liberty of each corner |
| narrowest pulse, A high, A low, D, D_N, RESET_B low (ps) | 88, 201, 90, 92, 242 | 128, 319, 140, 136, 418 | `make`, Liberty of each corner |
| recovery and removal of D against A (ps) | 279, -250 | 458, -411 | `make`, Liberty of each corner |
| recovery and removal of D_N against A (ps) | 306, -275 | 498, -446 | `make`, Liberty of each corner |
| recovery and removal of RESET_B against A (ps) | 355, -319 | 582, -523 | `make`, Liberty of each corner |
| hold_pct (% of vdd) | 99.99 | 97.57 | the signoff run of `make test`, srdr_stretch_1_tb, against 90 |
| release_ps (ps) | 174.8 | 267.4 | the same run, against 300 |
| energy per stretched operand, 2 fF (fJ) | 103.9 | 80.6 | the same run |
| leakage with X low (pW) | 54.3 | 62.8 | the same run |

A stretched operand costs more than an SRDR evaluation of srdr_and2_1, and
most of it is the release: xb with its junctions and the gates of both
inverters swings on every operand, and clrb swings twice. `doc/sizing.rst`
gives the trade of each device against the set, the release and the
recovery.

srdr_and2_1 gives both rails of its result, so it does the work of an AND and
an OR, and its delay includes no clocking overhead. The sizing study of
`doc/sizing.rst` made both rails fire full pulses into the 15 fF drive load
at both corners and cut the worst code's energy from 69.2 to 66.1 fJ, which
is still 2.4 times one static output pulse of hs and2_1. The study's target of
48.2 fJ is not met and stands in `signoff/pending`, and the budget by node in
`doc/sizing.rst` shows where the energy goes. srdr_xor2_1 and srdr_ao21_1
take 2.3 and 2.2 times one static output pulse of hs xor2_1 and a21o_1, and
`doc/sizing.rst` sets each cell's worst code beside the budget that its
stack predicts. The run times are in
`reports/runtime.md`, and the review of the plan is in
`doc/design_review.rst`.
