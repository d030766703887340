Sizing of the SRDR stage
========================

This note sets out how srdr_and2_1 is sized, and why. Every later SRDR cell
copies its stage, so the devices below are the library's starting point for
xor2, ao21 and the stretcher. The sizing has two jobs that pull apart. Each
rail must fire a full pulse into the 15 fF drive load on the specification's
150 ps pulse at both corners, and the worst code should take as little
energy as it can at 2 fF. We sized by simulation of the extracted cell,
one step at a time, and kept a change only where every row of the cell
still held at both corners.

The stage
---------

Each rail has a dynamic node (dt for X, df for X_N), its pull-down network,
a precharge gated by rstb, a keeper gated by its own output, and a HI-skew
inverter. rstb is the NOR of X and X_N. The stack node st1 between A and B
has a precharge gated by rstb and a refill that works while A and B are both
low.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - device
     - W/L (um)
     - why this size
   * - Ma, Mb, the A over B stack
     - 0.84/0.15, 1.05/0.15
     - Mb is wider than Ma because a pulse on B with A held high must
       discharge both st1 and dt; it took fire_width_ps at ss from 110 to
       95 ps on the fifth round (run ``r5_mb105``)
   * - Man, Mbn, the single A_N and B_N devices
     - 0.55/0.15
     - X_N reaches 90% into 15 fF through either device alone
   * - Mpt, Mps1, Mpf, the precharges
     - 0.42/0.15
     - minimum; longer ones gave nothing back (``r5_pt``)
   * - Mkt with Mkt2, the dt keeper
     - 0.42/0.15 gated by X, in series with 0.42/0.75 gated by VGND
     - about as weak as a 0.42/0.9 device, with a minimum gate on X
   * - Mkf, the df keeper
     - 0.42/0.3
     - strong enough for the glitch on A_N and B_N together
   * - Mfs1 with Mfa, the st1 refill
     - 0.63/0.15 gated by B, in series with 0.63/0.15 gated by A
     - fills st1 after a late B, and never while either input is high
   * - Mxp, Myp, the output pfets
     - 1.68/0.15 in two fingers
     - the smallest we tried that passes the drive row and the limits bench
   * - Mxn, Myn, the output nfets
     - 0.42/0.15
     - minimum, HI-skew
   * - Mr1 to Mr4, the reset NOR
     - 0.42/0.15
     - minimum

The cell is 17 sites wide, 27.17 um², against 13 sites and 20.78 um² for the
first one.

The logical-effort path
-----------------------

The evaluation path runs from A through the stack to dt, and through the
inverter to X. We take gate capacitance as the kit's oxide and overlap give
it (1.738 fF per um of nfet width and 1.358 fF per um of pfet width at
L = 0.15 um, the values of ``benches/netlist.tcl``) and a reference inverter
with a pfet twice the nfet's width. The other capacitances are those of the
final extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - quantity
     - 2 fF load
     - 15 fF load
   * - gate capacitance on A (Ma and Mfa), fF
     - 2.32
     - 2.32
   * - logical effort of A, stack as one 0.47 um nfet
     - 1.12
     - 1.12
   * - branching at dt, C(dt) 4.97 fF over the inverter's gates 3.01 fF
     - 1.65
     - 1.65
   * - logical effort of the HI-skew inverter, rising
     - 0.80
     - 0.80
   * - load on X, its own 4.44 fF and the load, fF
     - 6.44
     - 19.44
   * - path effort F
     - 4.1
     - 12.4
   * - best stage effort, F to the half
     - 2.0
     - 3.5
   * - stage effort of the stack
     - 2.4
     - 2.4
   * - stage effort of the inverter
     - 1.7
     - 5.2

The inverter's skew is 4 to 1 (1.68 um over 0.42 um), so its rising effort
is 0.80 and its falling effort 1.61; the falling edge is the self-reset and
is never on the path. At 2 fF the two stages are close to the best split.
At 15 fF the inverter carries 5.2 against a best of 3.5, and logical effort
would want it about half as large again. We do not do that, because the drive
row asks for amplitude within the pulse rather than delay, and the 1.4 fF
more on dt would cost about 4.6 fJ in every evaluation at 2 fF. More than a
third of A's logical effort is the refill's Mfa, whose gate adds 0.86 fF to
A (0.70 without it).
A also carries 1.07 fF of wiring, mostly the met1 from its pin to Mfa, so its
input capacitance in the Liberty at tt is 2.57 fF against 1.27 fF on the
first cell. The Magic redraw should bring that wire down.

The rstb loop
-------------

X rising trips Mr3, which pulls rstb (3.82 fF) low. The precharges turn on,
and dt returns high as soon as the stack lets go. X then falls through its
0.42 um nfet, and rstb recovers through the NOR's two series 0.42 um pfets.
Where an input is still high when rstb falls, the precharge fights the stack
until the input ends, at about 0.2 fJ for each ps by the architecture's
estimate. That fight and the inverters' crowbar make up the 3.5 to 8.5 fJ of
each code that no node's C·V² accounts for (the budget below). The loop gives a 234 ps output pulse at tt
and 376 ps at ss for the 150 ps input (``width_ps`` in the signoff run of
``make test``). A NOR that trips later (nfets of 0.42/0.3, runs ``r2_nor``
and ``d3_nor30``) adds about 1.5% of drive at 0.6 to 1.5 fJ; wider NOR pfets
for a faster rstb recovery (``d2_norp84``) cost 3 fJ and bought nothing that
a row asks for. Both stay at minimum.

Energy budget
-------------

``doc/sizing/budget.tcl`` takes the capacitance of each node from the
extracted netlist, with every wiring capacitor, gate, overlap and junction on
it (``netlist::capacitance``), and adds up C·V² of the nodes that swing once
in each code, with the 2 fF load on the firing rail. Code 11 swings X, dt,
st1, rstb, nor1 and kt; codes 00 and 10 swing X_N, df and rstb; code 01 adds
st1. Against it stands the bench's supply energy over the 2 ns window
(``energy_codeXX_fj`` of run ``final``, which is also the signoff run of
``make test``).

.. list-table::
   :header-rows: 1

   * - node
     - C, final (fF)
     - C·V² at tt (fJ)
     - C·V² at ss (fJ)
     - C, first cell (fF)
   * - X
     - 4.44
     - 14.4
     - 11.4
     - 7.80
   * - X_N
     - 4.86
     - 15.8
     - 12.5
     - 4.22
   * - dt
     - 4.97
     - 16.1
     - 12.7
     - 3.65
   * - df
     - 4.95
     - 16.0
     - 12.7
     - 3.50
   * - rstb
     - 3.82
     - 12.4
     - 9.8
     - 3.70
   * - st1
     - 1.88
     - 6.1
     - 4.8
     - 1.56
   * - nor1, kt
     - 0.28, 0.37
     - 0.9, 1.2
     - 0.7, 0.9
     - 0.25, none

.. list-table::
   :header-rows: 1

   * - code
     - nodes at tt (fJ)
     - bench at tt (fJ)
     - fight and crowbar at tt (fJ)
     - nodes at ss (fJ)
     - bench at ss (fJ)
     - fight and crowbar at ss (fJ)
   * - 00
     - 50.6
     - 58.1
     - 7.5
     - 40.0
     - 44.4
     - 4.3
   * - 01
     - 56.7
     - 65.1
     - 8.3
     - 44.8
     - 50.8
     - 6.0
   * - 10
     - 50.6
     - 56.0
     - 5.4
     - 40.0
     - 43.5
     - 3.5
   * - 11
     - 57.6
     - 66.1
     - 8.5
     - 45.5
     - 51.3
     - 5.8

The hand sum and the bench agree within 15% in every code, which would catch
a factor of 2 or a missing node. The bench's own row
``srdr_and2_1_energy_hand_ratio`` makes the same comparison for code 11 at tt
in every signoff run and reads 1.148 (limits 0.75 and 1.5).

On the first cell, the keepers' gates put 5.2 fF on X, and code 01 spent
16.5 fJ beyond its nodes because B discharged st1 against the X-gated st1
keeper. The final X carries 1.9 fF of gates. The output pfets that the drive
row needs add 1.1 fF of gate to each dynamic node, and the refill adds its
junction to st1.

The steps
---------

The probe ``doc/sizing/probe.tcl`` runs one step. It edits the device lines
of an extracted netlist as the step says (sizes, a terminal moved, a gate
changed, a device added or removed) and leaves the wiring capacitors alone,
except in ``final_wire``, which scales those of two nets.
Then it runs the cell's pulse bench and case bench under ``signoff sim`` at
both corners, and judges every row of srdr_and2_1 that those benches print.
The steps and their edits are in ``doc/sizing/steps.tcl``, and each is run as
``tclsh doc/sizing/probe.tcl run STEP EXTRACTED CDL``. The table comes from
``tclsh doc/sizing/probe.tcl rst doc/sizing/steps.rst``.

The runs fall into three groups by the netlist they edit. Steps ``base`` to
``r6_kf30`` edit the extraction of the first cell, at commit ba8afd4, so their
wiring is that of the first drawing. ``drawn168`` and its ``d`` steps edit
the extraction of the fifth round drawn with 1.68 um outputs, and ``refill150``
and the ``f`` steps that of the drawing with 1.5 um outputs; neither drawing
was committed, and the KLayout generator of commit efb50d2, the last commit
to draw with it, gives each of them from the sizes the table names. ``final``,
``final_sp`` and ``final_wire`` edit the extraction of efb50d2, and the .mag
of this commit extracts to the same netlist, byte for byte. Area is that of
the drawing a step edits, as signoff's lvs reported it.

The columns are the energy of each code (E00 to E11, fJ), the evaluation
delay, the narrowest output pulse and fire_width_ps (ps), drive_pct, the
lowest dynamic node and the highest output under any glitch case, share_node
and share_internal, st1 after the late input, and the lowest node over the
hold, all in % of vdd.

.. include:: sizing/steps.rst

Notes on the steps
------------------

Output pfets set the drive. The first cell's 0.84 um pfets gave 64.7% of vdd
at tt and 21.6% at ss into 15 fF. 1.68 um reached the row on every code with
a df keeper of 0.42/0.75 (``r1_arch``), which is the architecture's probe,
at 73.4 fJ. 1.26 um fails on both wirings (``r2_out126``, ``d5_out126``), and
1.5 um passed the pulse and case benches (``d1_out150``, ``refill150``) but
not the limits bench, as the last part of this section tells.

Keepers are weakened by a series device rather than by length. A long keeper
puts its whole gate on the output, so the dt keeper became 0.42/0.15 on X in
series with 0.42/0.75 on VGND, which holds the glitch rows and leaves 0.5 fF
on X. The series device's length is bounded on both sides: at 0.45 um the
keeper slows dt enough that X reaches only 75.8% into 15 fF at ss
(``r3_k45``), and 0.9 um on both
rails lets the glitch on A_N and B_N through (``r3_k90``). The df keeper
needs more strength than the dt keeper, because the glitch case drives A_N
and B_N together while the drive row fires through one of them; a single
0.42/0.3 device gave the same figures as a series pair (``r6_kf30``) and
needs no gate on VGND. The probes with the series device at 0.45 and 0.6 um
ran on signoff's continuous models; the corner models that characterisation
uses reject a pfet_01v8_hvt of W = 0.42 um with L from 0.45 to 0.6 um at ss,
so the drawn cell stays clear of that bin.

The st1 refill went through three forms. An X-gated keeper (the first cell)
fights B on code 01. A pfet gated by B (``r2_refill``) costs nothing on the
partial codes, but with A held high it pulls dt up through A as soon as B
falls, so a pulse on B with A held found no full pulse into 15 fF up to
200 ps, and the characteriser refused to write min_pulse_width. A pfet gated
by A in series (``f1_refill``) stops that, and at 0.63 um each
(``f3_refill63``) it fills st1 to 92% of vdd at ss within the 225 ps that
the late-input case leaves; 0.42 um gave 70%.

The wider A_N and B_N devices (``r3_an``) failed the glitch on both together
until the df keeper was made stronger again (``r3_an_kf15``). Mb at 1.05 um
took fire_width_ps at ss from 110 to 95 ps; 1.26 um gave 5 ps more for more
input load on B.

We did not manage to shorten the output wiring. The final drawing is four
sites wider than the first, and its wiring capacitance, the sum of the
extracted wiring capacitors on each net, is 1.77 fF on X and 1.68 fF on X_N
against 1.89 and 1.62 fF on the first cell, while dt, df and rstb each
gained 0.1 to 0.2 fF and A gained 0.7 fF for its met1 to Mfa. To see what
shorter wires would buy, step ``final_wire`` scales every wiring capacitor on
X and X_N to 70%: the worst code drops from 66.1 to 63.3 fJ and every row
still holds. That is an estimate on the final netlist, not a drawing, and the
Magic redraw is where we try for it.

The drawing with 1.5 um outputs and the refill (``refill150``) passed every
row of the pulse and case benches. Its Liberty at ss gave A and B_N a
max_transition of 0.025 ns and A_N and B one of 0.06 ns, because code 10 at
the 0.06 ns slew peaked at 89.7% of vdd. The limits bench runs each input
at its own max_transition, and pulses that start together at unequal slews
overlap for only 120 ps at half swing, so code 11 peaked at 85.5% at ss.
With the outputs back at 1.68 um every input has a max_transition of
0.06 ns at both corners, and limit_drive_pct reads 93.0% at tt and 92.1% at
ss. The characteriser's max_transition comes from runs with every input of a
code at one slew, and never tries unequal slews; the final cell does not
depend on it, since its inputs share one value at each corner.

Result
------

The final cell passes every row of srdr_and2_1 at both corners in the
signoff run of ``make test``. Both outputs have a max_capacitance of 15 fF
at both corners, drive_pct reads 94.6% at tt and 95.6% at ss, and
fire_width_ps 60 and 85 ps.

.. list-table::
   :header-rows: 1

   * - figure at tt, 2 fF, signoff run of ``make test``
     - first cell
     - final cell
   * - energy of codes 00, 01, 10 and 11 (fJ)
     - 50.6, 65.0, 51.1, 69.2
     - 58.1, 65.1, 56.0, 66.1
   * - evaluation delay (ps)
     - 145
     - 86
   * - output pulse width (ps)
     - 198
     - 234
   * - drive_pct at tt and ss (%)
     - 64.7, 21.6
     - 94.6, 95.6
   * - area (um²)
     - 20.78
     - 27.17

The worst code takes 66.1 fJ, 4.5% below the first cell, against the study's
target of 48.2 fJ, and it evaluates in 86 ps against at most 147 ps. The
energy target is not met, and ``library:miss:srdr_and2_1_energy_target``
holds it in ``signoff/pending``. The budget shows why: 57.6 fJ of code 11 is
C·V² of nodes that must swing, of which the 2 fF load is 6.5 fJ, and the
rest is the fight. Reaching 48 fJ would take about 3 fF less on the swinging
nodes as well as an end to the fight, while the drive row has already added
1.1 fF of gate to each dynamic node.

srdr_xor2_1 and srdr_ao21_1
---------------------------

Both cells copy the stage above: the precharges, output inverters and reset
NOR at the same sizes, the keeper forms, and a refill on every stack node
that conducts only while every input of the paths through that node is low.
What differs is set by the depth and sharing of each pull-down.

srdr_xor2_1's merged pull-down puts A and A_N at the bottom, each shared by a
path of both rails, so its stack nodes st1 and sf1 carry the drains of three
nfets and of a refill. Its refill runs through three devices (B, B_N and then
A or A_N), because a refill that did not wait for B and B_N would pull dt or
df up through a held top device as soon as a narrow pulse on A ended, as
``r2_refill`` did on srdr_and2_1. So the refill is wide (1.68 um for the
shared B and B_N devices, 1.26 um next to the node) to fill st1 in the 225 ps
that the late-input case leaves, where it reads 92.0% of vdd at ss against
90. Both rails are two devices high, so both keepers take the weak series
form of the dt keeper.

srdr_ao21_1 builds X_N as two stacks, A1_N over B1_N and A2_N over B1_N, so
that each stack node has a refill of two devices like st1's. B1 is a single
device beside the A1 over A2 stack, and the glitch on all three together
decides the dt keeper, whose series device is 0.15 um long (README, How
srdr_xor2_1 and srdr_ao21_1 differ).

Energy against stack depth
--------------------------

All three cells have two-high stacks, so the budget by node that the deepest
code predicts is the same sum as code 11 of srdr_and2_1: C·V² of the firing
output with its 2 fF load, its dynamic node, the stack node, rstb, nor1 and
the keeper's inner node. srdr_ao21_1's deepest code, 110, also discharges sf1
and sf2 through B1_N, which the sum includes. The sum is the bench's
``energy_hand_fj``, from the extracted netlist, and the bench's energy of the
same code is ``energy_codeXX_fj``; both come from the signoff run of ``make
test`` at tt.

.. list-table::
   :header-rows: 1

   * - cell
     - deepest code
     - nodes at tt (fJ)
     - bench, same code (fJ)
     - fight and crowbar (fJ)
     - worst code (fJ)
   * - srdr_and2_1
     - 11
     - 57.6
     - 66.1
     - 8.5
     - 66.1 (code 11)
   * - srdr_xor2_1
     - 10
     - 76.6
     - 88.9
     - 12.3
     - 89.5 (code 01)
   * - srdr_ao21_1
     - 110
     - 79.4
     - 90.8
     - 11.4
     - 90.8 (code 110)

The node sums of srdr_xor2_1 and srdr_ao21_1 are larger than srdr_and2_1's
because their nodes carry more capacitance: the whole capacitance of X, dt,
the stack node and rstb, in the same netlists, is 4.44, 4.97, 1.88 and
3.82 fF in srdr_and2_1, 5.91, 6.13, 3.23 and 5.84 fF in srdr_xor2_1, and
3.91, 5.61, 1.90 and 6.30 fF in srdr_ao21_1, whose code 110 also swings sf1
and sf2 (2.12 and 2.09 fF). In srdr_xor2_1 the reset NOR sits at the right
end of the cell, so X runs across the whole cell in metal1, and st1 carries
three nfet drains and the refill's. In srdr_ao21_1 rstb reaches five
precharge gates at both ends of the cell. The rest of each code
is the precharge fight against held inputs, which grows with the number of
precharged nodes a held input keeps discharged.

srdr_stretch_1
--------------

The stretcher is static CMOS rather than an SRDR stage. A reset inverter
makes rst from RESET_B, and a release NOR makes clrb = !(D | D_N | rst). The
arming latch is two NAND2s, arm = !(A & armb) and armb = !(arm & clrb), so
arm is high while A is low and falls once a release comes while A is high.
The set-reset gate makes xb = !(clrb & (A & arm | xf)), and X = !xb through
the output inverter, while a feedback inverter makes xf for the gate's hold
branch. The feedback comes from xf and not from X, so the load on X cannot
slow the latch: in a schematic probe that fed X back directly, a 150 ps A
pulse into 15 fF at ss ended before X had risen far enough to hold, and the
set was lost.

Every device started at 0.42 um in a schematic probe, and the paths that the
bench times grew by measurement on the extracted cell, over three drawings.
The set must latch within the specification's 150 ps A pulse at every
corner, the release from D must reach X within 300 ps, and the recovery must
leave the bench's latest release time to recover before the next A.

The release runs from D through the NOR to clrb, through the pull-up Mc1 to
xb, and through the output inverter to X. The recovery is the time clrb
needs to rise again after D falls, because a rising A that finds clrb still
low disarms the latch and is lost. That is the Liberty's recovery of D
against A, and its removal is the same offset with the sign turned.

The first drawing (18 sites) had the set stack at 0.64 um, the output
inverter at 1.26 um in two fingers over 0.64 um, every NOR device at
0.42 um and Mc1 at 0.84 um. Its release from D took 202 to 210 ps at tt into
2 fF, and clrb rose so slowly through the NOR's three series 0.42 um pfets
that the recovery of D was 425 ps at tt and 793 ps at ss (the probe's drawn
step at tt, and char/stretch.tcl's search on that drawing at ss). At ss the
bench's 150 ps A pulses lost their sets (hold_pct 8.8%, in a signoff sim
run of the bench on that drawing), and the nor_top step below, which leaves
the release devices as drawn, releases in 316 to 326 ps, over the bench's
300 ps.

We resized with ``doc/sizing/stretch_probe.tcl``, which edits the device
widths of an extracted netlist with their junctions and measures each step
at both corners. Each step of the first round below lists its change from
the first drawing, on that drawing's extracted netlist. The first two
drawings are not kept in the repository, so the tables of the first two
rounds stand as those probe runs gave them. Times are in ps; the release is into 2 fF with A low and with A high, and
its energy is the supply energy of the release with A low.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - recovery tt / ss
     - release tt / ss
     - narrowest D pulse tt / ss
     - release energy tt (fJ)
   * - drawn
     - none
     - 425 / over 1100
     - 202 to 210 / not run
     - 103 / not run
     - 37.5
   * - nor_top
     - rst's pfet 1.26, D's and D_N's pfets 0.64
     - 243 / 401
     - 204 to 212 / 316 to 326
     - 117 / 192
     - 37.4
   * - release
     - nor_top, D's and D_N's nfets 0.64, Mc1 1.26
     - 273 / 452
     - 151 to 156 / 224 to 232
     - 89 / 138
     - 39.3
   * - arm_nand
     - release, the armb NAND's nfets 0.64
     - 263 / 417
     - 153 to 158 / 227 to 234
     - 95 / 155
     - 40.3
   * - nor_wide
     - release with D's and D_N's pfets 0.84
     - 227 / 369
     - 152 to 157 / 226 to 233
     - 93 / 150
     - 39.2
   * - pull_up_narrow
     - release with Mc1 0.84
     - 256 / 424
     - 184 to 192 / 275 to 285
     - 92 / 139
     - 37.6
   * - nor_wide_pull_up_narrow
     - nor_wide with Mc1 0.84
     - 213 / 347
     - 185 to 193 / 277 to 287
     - 98 / 154
     - 37.5
   * - nor_widest
     - rst's pfet 1.68, D's and D_N's pfets 1.05, Mc1 1.05
     - 180 / 291
     - 167 to 173 / 248 to 257
     - 98 / 166
     - 38.2

At ss the first drawing's probe could not set the latch for its release
runs, 1.1 ns after RESET_B had risen, since RESET_B's recovery was longer
than that. We redrew the cell with the release step (20 sites, 31.97 um²).

On that second drawing the bench failed at ss in another way. A 150 ps A
pulse, the specification's, no longer set the latch, because the narrowest A
pulse that sets it had grown to 204 ps at ss: xb now carried the junctions of
Mc1's two fingers, and xf must rise through the feedback inverter before A
falls, or the hold branch is not on when the set branch lets go. The second
round of probes ran on the extracted netlist of the second drawing, each step
listed against it.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - narrowest A pulse tt / ss
     - set tt / ss
     - release tt / ss
     - recovery tt / ss
   * - drawn
     - none
     - 127 / 204
     - 139 / 230
     - 165 to 170 / up to 261
     - 308 / 512
   * - set_wide
     - set stack 0.84
     - 102 / 157
     - 113 / 183
     - 171 to 178 / 263 to 273
     - 313 / 519
   * - set_wide_feedback
     - set_wide, feedback pfet 0.64
     - 98 / 146
     - 114 / 186
     - 173 to 180 / 266 to 276
     - 313 / 519
   * - set_widest
     - set stack 1.05, feedback pfet 0.84
     - 84 / 121
     - 100 / 161
     - 181 to 190 / 278 to 291
     - 317 / 526
   * - small_out
     - output inverter 0.42 over 0.42
     - 119 / 189
     - 143 / 246
     - 167 to 172 / 262 to 269
     - 308 / 512
   * - set_widest_out_084
     - set_widest, output inverter 0.84 over 0.55
     - 80 / 116
     - 108 / 182
     - 178 to 188 / 274 to 287
     - 317 / 526
   * - balanced
     - set_widest_out_084 with the clrb device of the set stack at 0.84, and the release NOR's D and D_N pfets 0.84
     - 84 / 123
     - 114 / 193
     - 177 to 186 / 272 to 285
     - 256 / 419
   * - balanced_release
     - balanced, with the release NOR's D and D_N nfets 0.84
     - 84 / 123
     - 114 / 193
     - 164 to 173 / 251 to 264
     - 265 / 436

Widening the set stack helps the set only up to a point, since every
device on xb adds its junction to the release as well. balanced_release
lets a 150 ps A pulse set the latch at ss with 27 ps to spare, keeps the
release 36 ps inside its row at ss, and shortens the recovery by 15%. It
costs the set 24.8 fJ and the release 42.8 fJ at tt into 2 fF, against 24.8
and 41.4 fJ in the second drawing, and it puts 1.68 um of gate on each of D
and D_N. We took it, and it is the drawn cell (20 sites, 31.97 um²). On that
third drawing the probe's drawn step gives a narrowest A pulse of 84 ps at
tt and 122 ps at ss, a set of 113 and 182 ps, a release of 164 to 173 and
250 to 263 ps, and a recovery of 265 and 436 ps, within 1 ps of
balanced_release everywhere but the set at ss, which the shorter xb wiring
of the third drawing brought from 193 to 182 ps.

The largest terms of the release are xb with its junctions and the output
and feedback inverters' gates, armb, and the crowbar of the output inverter
while xb rises through Mc1. The bench's energy_fj is the set and the release
together with the D pulse's fall and the recovery of clrb, and its
energy_hand_ratio holds it to the C·V² of the nets that swing.
