# Writes the project's benches and rows of each SRDR cell, the same for
# every cell but for its name, its deepest code and its chained pair.
#
#   tclsh signoff/rows.tcl OUTPUT CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench.tcl]

namespace eval rows {
    variable template {# The second review's cases for @CELL@: the glitch on every pull-down path
# of both rails and on each rail's parallel inputs together, and a bottom
# input that falls only after rstb has returned high, on every stack node.
[[bench]]
name = "@CELL@_cases"
deck = "benches/@CELL@_cases.spice"

[[spec]]
name = "@CELL@_glitch_all_node_pct"
figure = "@CELL@_cases.glitch_all_node_pct"
min = 90
cell = "@CELL@"
about = "lowest dynamic node 1 ns after the glitch, over every pull-down path and every rail's parallel inputs together, % of vdd"

[[spec]]
name = "@CELL@_glitch_all_out_pct"
figure = "@CELL@_cases.glitch_all_out_pct"
min = -10
max = 10
cell = "@CELL@"
about = "highest output under the glitch, over those glitches, % of vdd"

[[spec]]
name = "@CELL@_late_internal_pct"
figure = "@CELL@_cases.late_internal_pct"
min = 90
cell = "@CELL@"
about = "lowest stack node at the start of the evaluation after a late-falling bottom input, over the late cases, % of vdd"

[[spec]]
name = "@CELL@_late_node_pct"
figure = "@CELL@_cases.late_node_pct"
min = 90
cell = "@CELL@"
about = "lowest dynamic node of the rail opened onto the stack node in those evaluations, % of vdd"

[[spec]]
name = "@CELL@_late_out_pct"
figure = "@CELL@_cases.late_out_pct"
min = -10
max = 10
cell = "@CELL@"
about = "highest output of that rail in those evaluations, % of vdd"

# The pulse and margin bench. The deck writes waveforms and measure.tcl
# prints the figures from them.
[[bench]]
name = "@CELL@_tb"
deck = "benches/@CELL@_tb.spice"
post = "tclsh benches/measure.tcl @CELL@"

# energy_fj held to a hand calculation: C V2 of the nets that swing when the
# deepest path fires, from the extracted netlist, with the load. A factor of
# 2 either way falls outside.
[[spec]]
name = "@CELL@_energy_hand_ratio"
figure = "@CELL@_tb.energy_hand_ratio"
min = 0.75
max = 1.5
cell = "@CELL@"
corners = ["tt_025C_1v80"]
reason = "the hand calculation is made at one point, code @CODE@ at tt"
about = "energy of code @CODE@ over the hand calculation of its switched nets"

# Every complete code with the drive load on each output, the load that a
# routed block's heaviest nets put on a _1 cell.
[[spec]]
name = "@CELL@_drive_pct"
figure = "@CELL@_tb.drive_pct"
min = 90
cell = "@CELL@"
about = "lowest peak of the firing rail over every complete code, with 15 fF on each output, % of vdd"

[[spec]]
name = "@CELL@_drive_rest_pct"
figure = "@CELL@_tb.drive_rest_pct"
min = -10
max = 10
cell = "@CELL@"
about = "highest output rail at the end of those evaluation windows, % of vdd"

# The reset must fully assert in every evaluation, or the precharge only
# half opens and the stage leans on a ratioed fight.
[[spec]]
name = "@CELL@_rstb_low_pct"
figure = "@CELL@_tb.rstb_low_pct"
min = -10
max = 10
cell = "@CELL@"
about = "lowest level of rstb in each evaluation of the main run, highest over the evaluations, % of vdd"

# The limits that the Liberty of each corner gives, simulated again: every
# code into each output's max_capacitance, and each input's min_pulse_width
# against the narrowest pulse that fires into that load.
[[bench]]
name = "@CELL@_limits"
command = "tclsh benches/limits.tcl @CELL@"
cell = "@CELL@"

[[spec]]
name = "@CELL@_limit_drive_pct"
figure = "@CELL@_limits.limit_drive_pct"
min = 90
cell = "@CELL@"
about = "lowest peak of the firing rail over every complete code, each output at its max_capacitance, at the specification's edges and at each input's max_transition, % of vdd"

[[spec]]
name = "@CELL@_limit_rest_pct"
figure = "@CELL@_limits.limit_rest_pct"
min = -10
max = 10
cell = "@CELL@"
about = "highest output rail at the end of those runs, % of vdd"

[[spec]]
name = "@CELL@_fire_liberty_gap_ps"
figure = "@CELL@_limits.fire_liberty_gap_ps"
max = 5
cell = "@CELL@"
about = "largest difference between an input's narrowest firing pulse into max_capacitance and its min_pulse_width in the Liberty of the same corner, ps, one scan step at most"

# Five @CELL@ in series through @PAIR@, each fed its neighbour's pulse,
# with no wire and with 12.5 fF of wire on each rail, at both corners.
[[bench]]
name = "@CELL@_chain"
command = "tclsh benches/chain.tcl @CELL@"
cell = "@CELL@"

[[spec]]
name = "@CELL@_chain_peak_pct"
figure = "@CELL@_chain.chain_peak_pct"
min = 90
cell = "@CELL@"
about = "lowest peak of the firing rail over the five stages, both rails and both runs, % of vdd"

[[spec]]
name = "@CELL@_chain_rest_pct"
figure = "@CELL@_chain.chain_rest_pct"
min = -10
max = 10
cell = "@CELL@"
about = "highest output of a stage at the end of the 2 ns period from its own input's half-swing crossing, % of vdd"

[[spec]]
name = "@CELL@_chain_slew_margin_ps"
figure = "@CELL@_chain.chain_slew_margin_ps"
min = 0
cell = "@CELL@"
about = "least max_transition of a driven input of stages 2 to 5 in the Liberty of the same corner, less the 20 to 80% rise seen there, ps"

[[spec]]
name = "@CELL@_chain_energy_ratio"
figure = "@CELL@_chain.chain_energy_ratio"
max = 1.15
cell = "@CELL@"
about = "largest supply energy of a stage over its period, over the first stage's in the same run and evaluation"

[[spec]]
name = "@CELL@_chain_slew_ps"
figure = "@CELL@_chain.chain_slew_ps"
stretch = true
cell = "@CELL@"
about = "largest 20 to 80% rise at a driven input of stages 2 to 5, ps"

[[spec]]
name = "@CELL@_chain_growth_ps"
figure = "@CELL@_chain.chain_growth_ps"
stretch = true
cell = "@CELL@"
about = "largest increase of the firing rail's width at half swing from one stage to the next, ps"

[[spec]]
name = "@CELL@_chain_check_fj"
figure = "@CELL@_chain.chain_check_fj"
stretch = true
cell = "@CELL@"
about = "supply energy of one stage driven as the pulse bench drives code @CODE@, 2 fF on each output, over the 2 ns window with the load, fJ"

[[spec]]
name = "@CELL@_energy_code@CODE@_fj"
figure = "@CELL@_tb.energy_code@CODE@_fj"
stretch = true
cell = "@CELL@"
about = "supply energy of code @CODE@ over its 2 ns window with the load, mean over its evaluations in the main run, fJ"

@STAGES@
# The loop width that the Liberty's max_transition runs were built on,
# simulated again from each input's min_pulse_width into the lightest load.
[[spec]]
name = "@CELL@_loop_liberty_gap_ps"
figure = "@CELL@_limits.loop_liberty_gap_ps"
max = 5
cell = "@CELL@"
about = "difference between the cell's narrowest output pulse at its inputs' min_pulse_width into 0.5 fF and the loop width in the Liberty of the same corner, ps, one step of the searches at most"

# Figures that char/power.tcl holds the Liberty's power model to.
[[spec]]
name = "@CELL@_energy_fire_fj"
figure = "@CELL@_tb.energy_fire_fj"
stretch = true
cell = "@CELL@"
about = "firing-phase internal energy of the evaluation that sets energy_fj, up to rstb falling, fJ"

[[spec]]
name = "@CELL@_energy_reset_fj"
figure = "@CELL@_tb.energy_reset_fj"
stretch = true
cell = "@CELL@"
about = "self-reset-phase internal energy of that evaluation, after rstb falls, fJ"

[[spec]]
name = "@CELL@_power_uw"
figure = "@CELL@_tb.power_uw"
stretch = true
cell = "@CELL@"
about = "mean VPWR power over the evaluation windows of the main run, uW"

[[bench]]
name = "@CELL@_rule"
command = "tclsh benches/reset_rule.tcl @CELL@"
cell = "@CELL@"
no_corners = "a structural check of the extracted netlist, which no corner changes"

}
}

# The per-stage energy rows of the chain bench.
proc rows::stages {cell} {
    set rows {}
    foreach run {bare wire} about {"no wire" "12.5 fF of wire on each rail"} {
        foreach rail {x x_n} pin {X X_N} {
            for {set stage 1} {$stage <= 5} {incr stage} {
                set name chain_${run}_stage${stage}_${rail}_energy_fj
                lappend rows {[[spec]]} \
                    "name = \"${cell}_$name\"" \
                    "figure = \"${cell}_chain.$name\"" \
                    "stretch = true" \
                    "cell = \"$cell\"" \
                    "about = \"supply energy of stage $stage over its period as $pin fires, $about, fJ\"" \
                    ""
            }
        }
    }
    return [join $rows \n]
}

proc rows::cell {cell} {
    variable template
    set info [bench::get $cell]
    lassign [lindex [dict get $info pairs] 0] true complement
    set pair [expr {$true eq "A" ? "A and A_N" : "$true and $complement"}]
    return [string map [list @CELL@ $cell @CODE@ [join [bench::deepest_code $cell] {}] @PAIR@ $pair \
        @STAGES@\n [stages $cell]] $template]
}

proc rows::write {path cells} {
    set text "# Generated by signoff/rows.tcl: the benches and rows of [join $cells {, }].\n\n"
    foreach cell $cells {
        append text [cell $cell]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh signoff/rows.tcl OUTPUT CELL..."
        exit 2
    }
    if {[catch {rows::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
