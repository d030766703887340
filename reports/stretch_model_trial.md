# Trying the stretcher's Liberty model

Before the layout of srdr_stretch_1 was drawn, we tried the model that the
architecture gives it (Stretcher and capture latch) in the three tools that
read our Liberty. The model is an ff group clocked on A with next_state "1"
and clear "D|D_N|!RESET_B", with X as IQ.

## First trial: a hand-written draft

The draft had every arc and constraint of the final model with made-up round
values: a rising_edge arc from A, clear arcs from D and D_N (negative unate)
and from RESET_B (positive unate), min_pulse_width on A (high and low), on D
and D_N (high) and on RESET_B (low), recovery_rising and removal_rising of
the three clear pins against A, and internal power on A (rise) and on D and
D_N (fall). The Verilog was a plain always block with no specify section. We
ran it against the schematic netlist with a study configuration of kind
models in a scratch folder.

| tool | what we ran | what it said |
|---|---|---|
| OpenSTA 3.1.0 | `read_liberty` of both corners, `report_lib_cell`, `report_checks` on a one-cell netlist with A as the clock | No warning. It lists A to X as "Reg Clk to Q" (rise only), D, D_N and RESET_B to X as "Reg Set/Clr", the recovery and removal checks of the three clear pins against A, and the width checks. `report_checks` gives the recovery and removal paths in the asynchronous group and a high pulse-width check on A |
| Yosys 0.69 | `read_liberty -lib` of both corners, and `read_liberty` without `-lib` | Both read it. Without `-lib` it builds the cell as a `$_DFF_PP0_` with D tied to 1, clocked on A, reset by the OR of D, D_N and the inverse of RESET_B |
| signoff 1.6c | `signoff run CONFIG --only liberty,logic,arcs` | liberty: OpenSTA and Yosys read it, pins and senses agree with the function. Its one failure was that the hand-written Verilog had no specify delays. logic: 71 steps agree with both the Liberty and the Verilog at both corners. arcs: it simulated each recovery, removal and pulse width and refused the made-up values, and it left the energy of X out ("not simulated, since no allowed input sequence shows them") |

So the model holds in every DC state, as the architecture says, and each of
the three tools takes it as it stands. What the trial settled for the
characteriser is that signoff simulates each constraint and needs it within
30% of where the cell really fails, that a clear pin's removal must be read
as the offset at which the cell still ignores the clock edge, and that the
energy of a set and of a release is ours to check against the bench.

## Second trial: characterised from the schematic

We then characterised the schematic netlist with char/stretch.tcl and ran the
same three checks on the Liberty and Verilog that char/liberty.tcl and
char/verilog.tcl wrote. liberty and logic passed at both corners, and arcs
passed 73 of its 80 items, every constraint among them. The seven failures
led to two changes in the characteriser.

| failure | cause | change |
|---|---|---|
| leakage with X low read 2.6 nW against 45 to 63 pW | after a reset, the node between the arming latch's two nfets sits about 0.3 V below ground, pushed there by armb's fall, and recovers through subthreshold current for microseconds, so a transient run that ends 3 ns later still sees it | leakage comes from an operating point, with each latch state held by `.nodeset` |
| four delay and slew items at 30 fF at ss, up to 18% apart | the clear arcs started before X had finished rising into 30 fF after the set | the arc and energy runs start 0.9 ns after the searches' start |
| one slew into 15 fF at ss, 5.6% apart | the same late start | as above |

The recovery of each clear pin is large, 240 to 300 ps at tt on the
schematic, and its removal is the same offset with the sign turned, since
the set is lost until clrb has risen through the release NOR's three series
pfets. The Verilog model writes both in one `$recrem`, which takes the
negative removal.
