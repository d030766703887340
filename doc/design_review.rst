Design review
=============

This is the project's record of the faults found in the plan and how each is
handled. The first table is the design review of the architecture (findings
DR1 to DR13), the second the cases of the second review of the plan (R1 to R3),
the third the review of the change after the first cell (DR14 to DR18), the
fourth the review of the drive requirement (DR19 to DR22), and the fifth the
review of the chain behaviour (DR23 to DR28).
A row says *covered* only where the test or run it names exists and has been
run; every other row says what is still missing, and the missing part stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - DR1
     - An arc of srdr_and2_1 without a ``when`` may be re-simulated in the side
       state A_N = 1, where rstb is already low and the precharge fights the
       stack (142 ps against 82 ps at tt).
     - high
     - ``legal`` admits the spacer and partial codes, and every arc carries a
       ``when`` that holds the complement rails of its side inputs low. The
       characteriser runs every side state that the ``when`` allows and keeps
       the slowest.
     - signoff arcs on srdr_and2_1 at both corners. Covered: every delay and slew item of the four arcs passes at both corners in the CI run of ``make test``.
   * - DR2
     - signoff's routed check wants every row cell in the block, so a part-2
       cell listed before the block uses it fails routed.
     - high
     - The block grows with the library.
     - Not built yet: the block comes with its own issue
       (``library:block:srdr_cla4``).
   * - DR3
     - One p2 stretcher pair released by c3 loses sum bit 2 for
       a = b = 0100, ci = 0.
     - high
     - One stretcher pair for each late consumer, ten pairs in all.
     - Not built yet (``library:block:srdr_cla4``).
   * - DR4
     - A stretcher released while A is still high sets again and oscillates.
     - high
     - An arming latch lets the stretcher set once per A pulse, and the
       Liberty models the cell as an ff clocked on A with next_state 1 and
       clear D, D_N or !RESET_B.
     - Covered. srdr_stretch_1_tb holds A high for 1.2 ns while D or
       D_N or RESET_B releases X, and the pair's xor2 releases its stretched
       operands while they are still high. extra and pair_extra are 0 at
       both corners in the signoff run of ``make test``, and signoff's
       logic check passes on srdr_stretch_1 with the ff model against the
       extracted cell at both corners.
   * - DR5
     - Both stretcher latches of a pair power up set.
     - high
     - RESET_B on srdr_stretch_1 and srdr_cap_1.
     - Covered for srdr_stretch_1. Its bench runs every window twice, once
       with the latch set at power-up and once clear, each starting with
       RESET_B low, and idle_pct (X after RESET_B has risen) passes at both
       corners in the signoff run of ``make test``. srdr_cap_1 is not built
       yet (``library:cell:srdr_cap_1``).
   * - DR6
     - The reset NOR replaced by an inverter keeps X_N high between codes,
       and no window shows two rails.
     - medium
     - Rails are counted as rising at any time in a window, and the fault
       names rest_pct and rails_min.
     - Covered. ``benches/measure.tcl`` counts a rail in a window when it
       rises through half swing there, and gives a failing value where an
       edge is missing. The tests ``main-1.5`` (a rail stuck high across
       windows gives rails_min 0 and rest_pct 100) and ``main-1.6`` (a
       missing edge) run in ``make test``. In the faults check of the same
       CI run, ``reset_nor_as_inverter_rest`` and
       ``reset_nor_as_inverter_rails`` are caught with rest_pct at 100% and
       rails_min at 0 at both corners.
   * - DR7
     - The stretcher loop-cut fault with the Q to Qb wire opened leaves
       hold_pct passing.
     - medium
     - The patch opens the feedback into the set side and ties it to VGND.
     - Covered. ``tests/faults/stretch_loop_cut.patch`` ties the gates of
       the hold branch (Ms3 and Mh3, driven by xf) to VGND in the
       schematic, the CDL and the layout, so X follows A. The
       ``stretch_loop_cut`` entry of the faults check fails
       spec:srdr_stretch_1_hold_pct in the signoff run of ``make test``.
   * - DR8
     - 512 block codes take 45 minutes to 2.7 hours a corner.
     - high
     - CI runs about 40 codes in parallel decks; all 512 run outside CI.
     - Not built yet (``library:block:srdr_cla4``).
   * - DR9
     - A 0.42/0.15 keeper on the two-high stack stops the cell firing on a
       150 ps pulse at ss.
     - high
     - The true-rail keeper is 0.42/0.15 on X in series with 0.42/0.75 on
       VGND. The stack is 0.84 um over 1.05 um.
     - Met. ``srdr_and2_1_tb`` scans each input with its side inputs held
       and each complete code, with the specification's edges and load. In
       the signoff run of ``make test`` fire_width_ps is 60 ps at tt and
       85 ps at ss_100C_1v60 against 110. The sizing steps ``r5_mb105``
       (Mb at 1.05 um, 110 to 95 ps at ss) and ``r3_k45`` and ``r3_k90``
       (the series device's length bounded from both sides) of
       ``doc/sizing.rst`` cover it. The Liberty's min_pulse_width into
       max_capacitance (DR21) is 95 to 110 ps at ss.
   * - DR10
     - A vdd/3 glitch of 500 ps does not show a missing keeper.
     - high
     - The glitch is vdd/2 for 200 ps after a reset, and the hold test holds
       the inputs at 10% of vdd.
     - Covered. The glitch and hold rows of ``srdr_and2_1_tb`` pass at both
       corners in the signoff run of ``make test``. The fault
       ``keeper_removed`` gates the dt and st1 keepers with VPWR and is
       caught by srdr_and2_1_glitch_node_pct at tt, with dt at 80.7% of vdd
       1 ns after the glitch against 99.999% with the keepers. Both keepers
       go because the st1 keeper alone holds dt through A: with only the dt
       and df keepers gated off, a copy of the extracted netlist kept dt at
       103.7%.
   * - DR11
     - The held-state fight current makes signoff's energy depend on the
       integration window.
     - medium
     - Replaced by the pulse-mode power model (DR14 to DR16). The energy
       tables no longer come from held-input runs.
     - Closed by the change: the held-input definition is gone. The
       pulse-mode tables are held to the bench by ``make power`` (DR15), and
       since the stage study signoff compares them too, without
       ``[models] differs``.
   * - DR12
     - The plan's budget comes to 55 minutes on 2 cores before the block bench.
     - high
     - Each stage is measured here and projected to 2 cores.
     - Covered: ``reports/runtime.md`` gives each stage's time on 8 cores and
       held to two cores, and projects the whole CI run to two cores.
   * - DR13
     - The block listed with logic has no DC function.
     - high
     - The block's bench stands in for logic and arcs.
     - Not built yet (``library:block:srdr_cla4``).

Second review
-------------

The second review of the plan was done on paper. We ran the shortest
simulation for each case, first on the planning sizes and then on the cell as
built, with the deck ``benches/srdr_and2_1_cases.spice``.

That deck is now written by ``benches/cases.tcl`` from each cell's entry in
``benches/bench.tcl``, which lists the input sets to glitch and the late
cases, and the same generator writes the decks of srdr_xor2_1 and
srdr_ao21_1. Those glitch every pull-down path of both rails and each rail's
parallel inputs together (all four inputs of srdr_xor2_1; B1, A1 and A2, and
A1_N, A2_N and B1_N, of srdr_ao21_1), and hold the bottom input late on every
stack node (st1 and sf1 of srdr_xor2_1, each opened onto both rails, and st1,
sf1 and sf2 of srdr_ao21_1). On the extracted srdr_and2_1, the generated deck
and the hand-written one it replaced gave the same figures at both corners
(glitch_all_node_pct 99.886 and 99.955, late_internal_pct 98.952 and 91.917).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - what we ran and found
     - fix and status
   * - R1
     - The noise glitch goes only on the deepest path, A with B. X_N is pulled
       down by A_N or B_N through one device each, so a keeper sized for the
       stack can let df fall and X_N pulse.
     - Held for the plan. With the complement keeper at 0.42/0.75, a vdd/2
       glitch of 200 ps on A_N and B_N together pulled df to 30% of vdd and X_N
       to 73% of vdd at tt.
     - The complement keeper is 0.42/0.15, which its single-device pull-downs
       still overpower. The project's bench applies the glitch to A with B, to
       A_N, to B_N and to A_N with B_N, and the rows
       ``srdr_and2_1_glitch_all_node_pct`` and ``srdr_and2_1_glitch_all_out_pct``
       hold the worst of them to the locked glitch limits. Covered: both rows pass at both corners in the CI run, with the worst node at 99.98% and the worst output at 0.9% of vdd, both at ss.
   * - R2
     - A bottom input that is still high after rstb returns high empties st1,
       and nothing refills it, so the next code's top input shares dt with an
       empty node.
     - Held for the plan. With B held 1.2 ns into a code and the next code
       250 ps after B falls, st1 started that evaluation at -18% of vdd and
       dt fell to 88% at ss.
     - st1 has a keeper of its own, 0.42/0.35 gated by X, beside its secondary
       precharge. The rows ``srdr_and2_1_late_internal_pct``,
       ``srdr_and2_1_late_node_pct`` and ``srdr_and2_1_late_out_pct`` keep the
       case. The keeper holds st1 against B in the partial code B alone, where
       the cell draws about 27 uA at tt. Covered: the three rows pass at both corners in the CI run, with st1 at 93.9% at ss and dt at 93.0% at tt at worst.
   * - R3
     - srdr_entry_1 has no setup or hold between D and P, so a D edge inside P
       fires both rails.
     - Not simulated: srdr_entry_1 is not built.
     - D must be stable while P is high. Its Liberty and Verilog views will
       carry setup of D to P rising and hold of D after P falling. The rule
       stands in the pending row ``library:cell:srdr_entry_1``.

Review of the change after the first cell
-----------------------------------------

The first srdr_and2_1 was measured by a second simulation of its extracted
netlist and its Liberty was run in OpenSTA, and the plan changed: a pulse-mode
power model, min_pulse_width at the specification's edges and load, the stage
sized for least switched capacitance, and layouts drawn in Magic. A review of
the changed plan found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - DR14
     - A 150 ps pulse at half swing cannot reach vdd at the table's 0.15 and
       0.35 ns slews (ramps of 250 and 583 ps), so a pulse-mode energy deck
       would write a PWL whose fall starts before its rise ends.
     - high
     - Each energy pulse is the table's ramp, a flat top and the ramp down,
       150 ps wide at half swing where the ramp allows and with no flat top
       where the ramp alone is wider, so it reaches vdd at every slew.
     - Covered. ``deck-1.6`` reads all 200 energy stimuli of both corners'
       decks and finds each reaching vdd, rising before it falls and as wide
       as asked, and ``deck-1.4b`` shows that the pulse writer refuses a
       ramp wider than the pulse. Both run in ``make test``.
   * - DR15
     - ``[models] differs`` applies to the whole library, so naming energy
       and leakage also ends signoff's comparison for the stretcher, the
       capture latch, the entry cell and dom_and2_1.
     - medium
     - Our own checks hold the energy and leakage of every cell against its
       own bench.
     - Covered for the four cells built: ``make power`` runs
       ``char/power.tcl`` for every cell in ``CELLS`` at both corners.
       ``[models] differs`` names energy again since srdr_xor2_1 (README,
       Sign-off), and leakage is still compared by signoff. For
       srdr_stretch_1 signoff does not simulate the energy of X at all, and
       the power check holds the set, the release, the falls of A and D and
       the load's C·V² to the bench's energy_fj (105.0 against 103.9 fJ at
       tt, 84.1 against 80.6 fJ at ss), with its leakage and its release
       from D, in the run of ``make test``; all 36 items pass.
   * - DR16
     - OpenSTA gave the same power for one srdr_and2_1 with its rise and fall
       tables swapped and nearly the same with its leakage 1000 times higher,
       so a 20% power check alone catches neither fault.
     - medium
     - rise_power and fall_power are held apart to the bench's energy before
       and after rstb falls, cell_leakage_power to leak_pw at both corners,
       and planted patches swap the tables and double the leakage.
     - Covered. ``tests/power_faults.tcl`` in ``make power`` applies both
       patches to a copy of ``char/liberty.tcl``, and the power check fails
       the swapped rise and fall items (1.41 and 0.71 of the bench at tt)
       and the doubled leakage (2.00) at both corners in the CI run.
       ``tests/power.test`` holds the limits, the pick of the costliest arc
       in both orders, the readers, and OpenSTA's report against a hand
       calculation.
   * - DR17
     - In the block, c3 fires on a stretched g2 and fights until its own
       output releases the stretcher, up to 300 ps at about 0.2 fJ per ps at
       tt, which the cell tables, made with nominal pulses, do not contain.
     - medium
     - The block's OpenSTA power is compared with its bench's energy per add,
       and a miss is listed with its value.
     - Not built yet (``library:block:srdr_cla4``).
   * - DR18
     - Choosing the keeper with the least gate load that passes the glitch
       case picks 0.42/0.15, which DR9 showed cannot fire the stack on a
       150 ps pulse at ss.
     - medium
     - The least-load keeper is chosen only among those that pass every
       margin and pulse row at both corners, and the st1 keeper is bounded
       by the late-input case.
     - Done in ``doc/sizing.rst``. Each keeper form was kept only where
       every margin and pulse row held at both corners: the series forms of
       steps ``r2_keep`` to ``r4_kt90``, the df keeper of ``r3_an_kf30``,
       ``r3_an_kf15`` and ``r6_kf30``, and the st1 refill of ``r2_refill``
       and ``f1_refill`` to ``f3_refill63``, which the late-input case
       bounds (91.9% at ss in the signoff run of ``make test``).

Review of the drive requirement
-------------------------------

A second simulation of srdr_and2_1 with heavier loads found that X_N does not
fire into 10 fF at ss and that the Liberty's max_capacitance counted a cycle
that peaks at 1.27 V. The plan gained a drive requirement, and a review of the
changed plan found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - DR19
     - A drive load of 10 fF is below the block's carries, which hang 9 to
       14 fF on an ao21 output, and a runt on c3 can release the g2 and p2
       stretchers while s3 never fires.
     - high
     - The _1 drive load is 15 fF and the _2 drive load 30 fF, and the _2
       cells go on the heaviest and2 and xor2 nets by routed load.
     - Met for srdr_and2_1. ``srdr_and2_1_tb`` replays its 17 evaluations
       with 15 fF on each output, and the rows ``srdr_and2_1_drive_pct`` and
       ``srdr_and2_1_drive_rest_pct`` judge them at both corners in the
       signoff run of ``make test``. drive_pct reads 94.6% of vdd at tt and
       95.6% at ss against 90, from the output pfets of step ``r1_out`` and
       the keepers and single devices of steps ``r2_keep`` to ``r6_kf30`` of
       ``doc/sizing.rst``. drive_rest_pct passes. The measure's tests
       (``drive-1.1`` to ``drive-1.8``) run in ``make test``. The _2 cells
       and the routed load check are not built yet.
   * - DR20
     - With table loads of 0.5, 2, 5, 12 and 30 fF, a cell that passes at the
       drive load would get a max_capacitance of 5 fF, and a max_capacitance
       taken over every table slew counts ramps whose 150 ps pulse stays
       above 90% for a shorter time than drive_pct's.
     - high
     - 15 fF is a table load. max_capacitance is measured on the
       specification's pulse as drive_pct is, and each input's
       max_transition is the largest slew that still fires every code into
       max_capacitance.
     - Covered. The table loads are 0.5, 2, 5, 15 and 30 fF. ``pulse-1.2``
       characterises the schematic netlist at ss and finds, in a deck of its
       own, every code full at each output's max_capacitance and some code
       short of full one grid step past it. ``results-4.3`` to
       ``results-4.6`` hold the pick to peaks of 89.9 and 90.1% and to
       failing codes in both orders. max_transition has since been taken
       with the library's own pulse widths (DR24). The limits bench
       ``srdr_and2_1_limits`` runs every code into the Liberty's
       max_capacitance with each input alone at its max_transition and with
       all at theirs, on the extracted netlist, and limit_drive_pct reads
       90.2% at tt and 95.6% at ss in the signoff run of ``make test``.
   * - DR21
     - min_pulse_width taken at 2 fF is up to 36% optimistic at legal loads.
     - medium
     - min_pulse_width is measured at max_capacitance, the heaviest legal
       load.
     - Covered. The characteriser's pulse scans load each output with its
       max_capacitance, and the Liberty writer refuses scans made at any
       other load (``liberty-1.10c``). ``pulse-1.1`` fires A at its scanned
       width into max_capacitance in a deck of its own and not 5 ps below
       it. The limits bench scans each input into the Liberty's
       max_capacitance, and ``srdr_and2_1_fire_liberty_gap_ps`` reads 0 ps at
       tt and 5 ps, one scan step, at ss in the signoff run of ``make test``.
       Into the 15 fF that both outputs now take, min_pulse_width is 85 to
       95 ps at tt and 95 to 110 ps at ss. With A held high, a pulse on B
       found no full pulse into 15 fF while the st1 refill was gated by B
       alone (step ``drawn150`` and its note in ``doc/sizing.rst``), and the
       refill gained a device gated by A for it.
   * - DR22
     - The flow's repair_design buffers SRDR nets over max_capacitance with
       hs buffers, so the routed netlist no longer matches the schematic and
       a load check on it finds nothing.
     - high
     - Every SRDR instance and net is dont_touch before the resize step,
       SKIP_INCREMENTAL_REPAIR=1, the load check reads both corners'
       Liberty, and a test holds the routed netlist to the structural
       Verilog's instances.
     - Not built yet (``library:block:srdr_cla4``).

Review of the chain behaviour
-----------------------------

Five extracted srdr_and2_1 in a chain carried 114 to 130 ps slews at tt and
145 to 179 ps at ss into the next cell with every stage firing, against a
max_transition of 0.06 ns, and the stage's energy rose along the chain
because the precharge fights a held pull-down for the whole width of a wide
input. The plan gained a max_transition taken with the library's own pulse
widths, a chain bench for every combinational cell, a fight figure and a
reset rule that examines series pfet paths, and a review of the changed plan
found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - DR23
     - Taking the narrowest pulse width over every cell of the library
       includes srdr_entry_1, which launches the 150 ps pulse, so
       max_transition would fall back to 0.06 ns.
     - high
     - srdr_entry_1 must emit at least the library's narrowest loop width,
       and the max_transition runs use the narrowest loop width of the SRDR
       cells.
     - Covered for the cells built. ``char/run.tcl`` takes each cell's loop
       width in its loop runs, ``char/transition.tcl`` takes the narrowest
       over the results of every cell at the corner, and the Liberty names
       both (192.4 ps at tt and 317.5 ps at ss for srdr_and2_1). The limits
       bench takes the loop width again, and
       ``srdr_and2_1_loop_liberty_gap_ps`` holds the two within 5 ps. The
       entry cell's own row is not built yet, and its requirement is in the
       reason of ``library:cell:srdr_entry_1``.
   * - DR24
     - The table has no slew between 0.09 and 0.35 ns, and a 197 ps pulse
       with linear 0.15 ns edges peaks at 89% of vdd.
     - medium
     - Each test pulse has a flat top at vdd and a half-swing width that is
       the larger of the loop width and the full ramp, and the limit is found
       by bisection on the slew to 5 ps.
     - Covered. ``deck-1.3e`` holds the test pulse's shape, ``bisect-1.1``
       to ``cap-1.3`` the search on made-up verdicts, ``search-1.1`` the
       transitions file it writes and the runs that back each limit, and
       ``results-6.1`` to ``results-6.4`` the Liberty writer's refusal of a
       limit without them. On the schematic netlist at tt the search ends at
       0.12 ns on A and 0.021 ns on B, and ``pulse-1.3`` finds every code
       full at those limits in a deck of its own and short of full 5 ps
       past each. The extracted srdr_and2_1 passes at 0.35 ns, the table's
       heaviest slew, at both corners, so every input has that limit. The
       chain bench's slews stay within it (``chain_slew_margin_ps``).
   * - DR25
     - A growth limit of 120 ps a level was neither today's figure nor
       derived from the period, and growth is the restore delay less the
       evaluation delay.
     - high
     - No growth limit of its own. Every stage must rest under 10% of vdd
       before its next evaluation, and chain_growth_ps is printed.
     - Covered in the chain bench ``srdr_and2_1_chain`` by
       ``srdr_and2_1_chain_rest_pct`` at both corners. The block's rest rows
       are not built yet (``library:block:srdr_cla4``).
   * - DR26
     - An input-conditioned precharge puts a pfet gate on every input rail,
       which takes the c2 net past the 15 fF drive load.
     - medium
     - The stage study counts the candidate's pin capacitance in the c2 and
       c3 load sums and the C·V² that the extra gates cost their drivers.
     - Not built yet. No cell has an input-conditioned precharge, and the
       stage study is open in ``skril:spec:srdr_and2_1_chain_energy_ratio``.
   * - DR27
     - energy_fj and the power tables stay at the 150 ps input, while stages
       fed wide pulses draw about twice as much.
     - medium
     - Until the stage stops fighting, the datasheet prints the chain's
       energies beside energy_fj, and the block's OpenSTA power is held to
       its bench.
     - Partly covered. The chain bench prints every stage's energy, which
       signoff keeps as stretch rows, and ``make power`` holds its first
       stage, fed code 11 as the pulse bench feeds it, to the pulse bench's
       energy_code11_fj within 5% at tt. The datasheets and the block's
       power comparison are not built yet (``library:datasheets``,
       ``library:block:srdr_cla4``).
   * - DR28
     - Pairs of one code that arrive apart can overlap too briefly to fire,
       and STA does not check the overlap.
     - high
     - The README states the overlap rule.
     - Documented. No bench runs pairs that overlap briefly.
