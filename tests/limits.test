# The limits bench: its Liberty reader, its deck and its figures, on
# waveforms with known answers.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root benches limits.tcl]
source [file join $tests_dir lib waves.tcl]

set cell srdr_and2_1
set params {vdd 1.8 w_in 150e-12 t_edge 30e-12 t_period 2e-9 c_load 2e-15 glitch_amp 0.5
            glitch_w 200e-12 glitch_edge 50e-12 hold_t 10e-6 hold_level 0.1}
set liberty [file join $cases srdr_and2_1_limits.lib]

proc scratch {name} {
    set folder [file join [temporaryDirectory] limits_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string match $pattern $message]
}

proc limit {row key} {
    set text ""
    foreach name {skril.toml skril.cells.toml} {
        set handle [open [file join $::root signoff $name]]
        append text [read $handle]
        close $handle
    }
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"$" $block] && [regexp -line "^$key = (\\S+)$" $block -> value]} {
            return $value
        }
    }
    error "no $key for $row in our configuration"
}

# A Liberty made from the case by string replacements.
proc changed_liberty {name map} {
    set handle [open $::liberty]
    set text [read $handle]
    close $handle
    set path [file join [scratch $name] limits.lib]
    set handle [open $path w]
    puts $handle [string map $map $text]
    close $handle
    return $path
}

# Every file the limits deck writes: each code run fires its rail to full
# vdd and rests at 0, unless peaks or ends name the run, each input's scan
# fires from its threshold in ps on, and each loop run's output pulse is as
# wide in ps as loops says, or 210 ps.
proc run_files {folder peaks ends thresholds {loops {}}} {
    set pins [limits::liberty $::liberty $::cell]
    foreach run [limits::runs $::cell $pins $::params] {
        lassign $run name code
        set rail [cells::expected $::cell $code]
        set peak [expr {[dict exists $peaks $name] ? [dict get $peaks $name] : 1.8}]
        set end [expr {[dict exists $ends $name] ? [dict get $ends $name] : 0}]
        set columns [dict create v(x) {0.0 0} v(x_n) {0.0 0}]
        dict set columns v([bench::node $rail]) [list 0.0 0 300e-12 0 320e-12 $peak 500e-12 $peak 520e-12 $end]
        waves::write [file join $folder $name] $columns 2e-9
    }
    set stop [expr {$cells::lead + [lindex $cells::pulse_widths end] * 1e-12 + 37.5e-12 + $cells::pulse_settle}]
    foreach scan [bench::input_scans $::cell] {
        lassign $scan name pulsed held rail
        set threshold [expr {[dict exists $thresholds $name] ? [dict get $thresholds $name] : 60}]
        foreach width $cells::pulse_widths {
            set peak [expr {$width >= $threshold ? 1.8 : 0.6}]
            set columns [dict create v(x) {0.0 0} v(x_n) {0.0 0}]
            dict set columns v([bench::node $rail]) [list 0.0 0 300e-12 0 320e-12 $peak 500e-12 $peak 520e-12 0]
            waves::write [file join $folder scan_${name}_$width] $columns $stop
        }
    }
    foreach run [limits::loop_runs $::cell] {
        lassign $run name related output
        set width [expr {[dict exists $loops $name] ? [dict get $loops $name] : 210}]
        set columns [dict create v(x) {0.0 0} v(x_n) {0.0 0}]
        if {$width > 0} {
            set fall [expr {300e-12 + $width * 1e-12}]
            dict set columns v([bench::node $output]) [list 0.0 0 290e-12 0 310e-12 1.8 [expr {$fall - 10e-12}] 1.8 [expr {$fall + 10e-12}] 0]
        }
        waves::write [file join $folder $name] $columns 2e-9
    }
}

proc figures_of {name peaks ends thresholds {loops {}}} {
    set folder [scratch $name]
    run_files $folder $peaks $ends $thresholds $loops
    return [limits::figures $::cell [limits::liberty $::liberty $::cell] $::params $folder]
}

# Liberty reader

test liberty-1.1 {each pin's limits come from the named cell only, widths in ps} -body {
    dict map {pin values} [dict remove [limits::liberty $liberty $cell] ""] {
        lmap name {max_transition min_pulse_width max_capacitance} {
            expr {[dict exists $values $name] ? [dict get $values $name] : "-"}
        }
    }
} -result {A {0.06 60.0 -} A_N {0.025 65.0 -} B {0.06 60.0 -} B_N {0.025 55.0 -} X {- - 0.005} X_N {- - 0.002}}

test liberty-1.1b {the test pulse is the library's and the loop width the named cell's} -body {
    set pins [limits::liberty $liberty $cell]
    list [limits::get $pins $cell "" test_pulse] [limits::get $pins $cell "" loop_width] \
        [limits::get [limits::liberty $liberty other] other "" loop_width]
} -result {150 210.0 150.0}

test liberty-1.1c {a Liberty without the test pulse or without the cell's loop width fails} -body {
    list [fails {limits::liberty [changed_liberty nopulse {{Each max_transition run} {Every run}}] $cell} {*gives no test pulse of the max_transition runs}] \
        [fails {limits::liberty [changed_liberty noloop {{Loop width of srdr_and2_1} {Loop width of srdr_and2_2}}] $cell} {*gives no loop width of srdr_and2_1}] \
        [fails {limits::liberty [changed_liberty garbledloop {{srdr_and2_1: 210.0 ps} {srdr_and2_1: 2x0 ps}}] $cell} {*gives no loop width of srdr_and2_1}]
} -result {1 1 1}

test liberty-1.2 {a Liberty that is missing, lacks a limit, or gives one that is garbled or not positive fails} -body {
    set pins [limits::liberty [changed_liberty lacking {{max_capacitance : 0.002 ;} {}}] $cell]
    list [fails {limits::liberty /nonexistent/nokit.lib $cell} {*cannot read the Liberty /nonexistent/nokit.lib}] \
        [fails {limits::get $pins $cell X_N max_capacitance} {*gives no max_capacitance of srdr_and2_1 pin X_N}] \
        [fails {limits::liberty [changed_liberty garbled {{values ("0.065")} {values ("0.065x")}}] $cell} {*min_pulse_width of srdr_and2_1 pin A_N in * is '0.065x'}] \
        [fails {limits::liberty [changed_liberty zero {{max_transition : 0.025 ;} {max_transition : 0 ;}}] $cell} {*max_transition of srdr_and2_1 pin A_N in * is '0'}]
} -result {1 1 1 1}

# Deck

test deck-1.1 {the deck loads each output with its max_capacitance and names its generator} -body {
    set deck [file join [scratch deck] limits.spice]
    limits::write $cell [limits::liberty $liberty $cell] $params /nonexistent/header.spice [file join $root views cdl srdr_and2_1.cdl] $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    list [string match "* written by benches/limits.tcl" [lindex [split $text \n] 0]] \
        [regexp -line {^cload_x x 0 5e-15$} $text] [regexp -line {^cload_x_n x_n 0 2e-15$} $text] \
        [regexp -line {^xdut a a_n b b_n vgnd vgnd vpwr vpwr x x_n srdr_and2_1$} $text]
} -result {1 1 1 1}

# A max_transition of 0.06 ns is a 100 ps ramp, and 0.025 ns one of 41.7 ps.
# Each test pulse is 150 ps at half swing, and the pulses of a run cross
# half swing together, 50 ps after the lead of the slowest ramp. The
# specification's edges are a ramp of 37.5 ps, 22.5 ps from 20 to 80%.
test deck-1.2 {every code runs at the specification's pulse, with each input alone at its max_transition, and with all at theirs} -body {
    set deck [file join [scratch deck] limits.spice]
    limits::write $cell [limits::liberty $liberty $cell] $params /nonexistent/header.spice [file join $root views cdl srdr_and2_1.cdl] $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set runs [regexp -all -inline -line {^wrdata (\S+_code\d\d) } $text]
    set blocks {}
    foreach name {together_code10 alone_a_code10} {
        set block [lindex [regexp -inline "\\* $name\n(.*?)\ntran" $text] 1]
        lappend blocks [lmap line [split $block \n] {lindex [regexp -inline {\[ (.*) \]} $line] 1}]
    }
    list [lmap {- name} $runs {set name}] {*}$blocks
} -result {{edge_code00 alone_a_n_code00 alone_b_n_code00 together_code00 edge_code01 alone_a_n_code01 alone_b_code01 together_code01 edge_code10 alone_a_code10 alone_b_n_code10 together_code10 edge_code11 alone_a_code11 alone_b_code11 together_code11} {{0 0 1e-10 0 2e-10 1.8 2.5e-10 1.8 3.5e-10 0} {0 0 1 0} {0 0 1 0} {0 0 1.29167e-10 0 1.70833e-10 1.8 2.79167e-10 1.8 3.20833e-10 0}} {{0 0 1e-10 0 2e-10 1.8 2.5e-10 1.8 3.5e-10 0} {0 0 1 0} {0 0 1 0} {0 0 1.3125e-10 0 1.6875e-10 1.8 2.8125e-10 1.8 3.1875e-10 0}}}

# The case Liberty gives A_N a min_pulse_width of 65 ps, a flat top of
# 27.5 ps between 37.5 ps ramps.
test deck-1.3 {the loop runs pulse each input at its min_pulse_width with its side inputs held, into 0.5 fF} -body {
    set deck [file join [scratch deck] limits.spice]
    limits::write $cell [limits::liberty $liberty $cell] $params /nonexistent/header.spice [file join $root views cdl srdr_and2_1.cdl] $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set loads [regexp -all -inline -line {^alter cload_\S+ = \S+$} $text]
    set block [lindex [regexp -inline {\* loop_a_n\n(.*?)\ntran} $text] 1]
    list $loads [lmap line [split $block \n] {lindex [regexp -inline {\[ (.*) \]} $line] 1}]
} -result {{{alter cload_x = 5e-16} {alter cload_x_n = 5e-16}} {{0 0 1 0} {0 0 1e-10 0 1.375e-10 1.8 1.65e-10 1.8 2.025e-10 0} {0 0 1 0} {0 0 1 0}}}

# Figures

test figures-1.1 {an ideal cell gives full pulses, rests at 0, and fires from the Liberty's widths} -body {
    set figures [figures_of ideal {} {} {a 60 a_n 65 b 60 b_n 55}]
    lmap name {limit_drive_pct limit_rest_pct fire_a_ps fire_a_n_ps fire_b_ps fire_b_n_ps fire_liberty_gap_ps} {
        format %.1f [dict get $figures $name]
    }
} -result {100.0 0.0 60.0 65.0 60.0 55.0 0.0}

test figures-1.2 {a peak of 89.9% fails the limit row and 90.1% meets it} -body {
    set found {}
    foreach level {0.899 0.901} {
        set value [dict get [figures_of edge [dict create alone_b_code01 [expr {$level * 1.8}]] {} {}] limit_drive_pct]
        lappend found [format %.1f $value] [expr {$value < [limit srdr_and2_1_limit_drive_pct min]}]
    }
    set found
} -result {89.9 1 90.1 0}

test figures-1.2b {an output at 10.5% of vdd at the end of a run fails the rest row and 9.5% meets it} -body {
    set found {}
    foreach level {0.105 0.095} {
        set value [dict get [figures_of rest {} [dict create edge_code00 [expr {$level * 1.8}]] {}] limit_rest_pct]
        lappend found [format %.2f $value] [expr {$value > [limit srdr_and2_1_limit_rest_pct max]}]
    }
    set found
} -result {10.50 1 9.50 0}

test figures-1.3 {the lowest peak and the highest rest are kept, whichever run has them} -body {
    set found {}
    foreach order {{1.60 1.70} {1.70 1.60}} {
        set peaks [dict create edge_code11 [lindex $order 0] together_code00 [lindex $order 1]]
        set ends [dict create alone_a_code10 [expr {[lindex $order 0] / 10}] together_code11 [expr {[lindex $order 1] / 10}]]
        set figures [figures_of order $peaks $ends {}]
        lappend found [format %.2f [dict get $figures limit_drive_pct]] [format %.2f [dict get $figures limit_rest_pct]]
    }
    set found
} -result {88.89 9.44 88.89 9.44}

test figures-1.4 {a rail that never rises gives a failing number} -body {
    set value [dict get [figures_of never {edge_code00 0} {} {}] limit_drive_pct]
    list [format %.1f $value] [expr {$value < [limit srdr_and2_1_limit_drive_pct min]}]
} -result {0.0 1}

test figures-1.5 {the gap is the largest difference either way, whichever pin has it} -body {
    set found {}
    foreach thresholds {{a 70 a_n 65 b 60 b_n 55} {a 60 a_n 65 b 70 b_n 55} {a 60 a_n 65 b 60 b_n 45} {a 60 a_n 65 b 60 b_n 50}} {
        lappend found [dict get [figures_of gap {} {} $thresholds] fire_liberty_gap_ps]
    }
    set found
} -result {10.0 10.0 10.0 5.0}

test figures-1.6 {a run file that is missing, garbled or short fails} -body {
    set pins [limits::liberty $liberty $cell]
    set folder [scratch broken]
    run_files $folder {} {} {}
    file delete [file join $folder together_code11]
    set missing [fails {limits::figures $cell $pins $params $folder} {*together_code11: the file is missing}]
    run_files $folder {} {} {}
    set path [file join $folder edge_code01]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lreplace $lines 2 2 [string map {e- x-} [lindex $lines 2]]] \n]
    close $handle
    set garbled [fails {limits::figures $cell $pins $params $folder} {*edge_code01: line 3: * is no number}]
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 end-1] \n]
    close $handle
    set short [fails {limits::figures $cell $pins $params $folder} {*edge_code01: the run ends at *}]
    run_files $folder {} {} {}
    file delete [file join $folder scan_b_n_115]
    set scan [fails {limits::figures $cell $pins $params $folder} {*scan_b_n_115: the file is missing}]
    run_files $folder {} {} {}
    file delete [file join $folder loop_b]
    list $missing $garbled $short $scan [fails {limits::figures $cell $pins $params $folder} {*loop_b: the file is missing}]
} -result {1 1 1 1 1}

# The case Liberty gives srdr_and2_1 a loop width of 210 ps.
test figures-1.7 {the loop gap is the narrowest loop run against the Liberty's loop width, either way, whichever input has it} -body {
    set found {}
    foreach loops {{} {loop_a 204} {loop_b_n 204} {loop_a 216 loop_b 216 loop_a_n 216 loop_b_n 216} {loop_b 205.5} {loop_a_n 204.5}} {
        set figures [figures_of loop {} {} {} $loops]
        lappend found [format %.1f [dict get $figures loop_width_ps]] [format %.1f [dict get $figures loop_liberty_gap_ps]]
    }
    set found
} -result {210.0 0.0 204.0 6.0 204.0 6.0 216.0 6.0 205.5 4.5 204.5 5.5}

test figures-1.8 {a loop run whose output never pulses gives a width of 0, which fails the gap} -body {
    set value [dict get [figures_of silent {} {} {} {loop_a_n 0}] loop_liberty_gap_ps]
    list [format %.1f $value] [expr {$value > [limit srdr_and2_1_loop_liberty_gap_ps max]}]
} -result {210.0 1}

# srdr_xor2_1 has the same pins and an arc from each input to both rails.
# The case Liberty gives A and B 60 ps, A_N 65 and B_N 55.
test figures-1.9 {an input with arcs to both rails fires from the wider of its scans, in either order} -body {
    set saved [list $::cell $::liberty]
    set ::cell srdr_xor2_1
    set ::liberty [changed_liberty xor2 {{cell ("srdr_and2_1")} {cell ("srdr_xor2_1")} {srdr_and2_1:} {srdr_xor2_1:}}]
    set found {}
    set others {a_n_x 65 a_n_x_n 65 b_n_x 55 b_n_x_n 55}
    foreach thresholds {{a_x 70 a_x_n 60} {a_x 60 a_x_n 70} {a_x 60 a_x_n 60}} {
        set figures [figures_of xor2_gap {} {} [concat $thresholds $others]]
        lappend found [format %.1f [dict get $figures fire_liberty_gap_ps]]
    }
    lassign $saved ::cell ::liberty
    set found
} -result {10.0 10.0 0.0}

# Run as signoff runs it

test post-1.1 {without its variables it exits 2 and names the missing one, and a missing Liberty exits 1} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches limits.tcl] $cell 2>@1} output]
    set first [list $status [string match "*SIGNOFF_DIR is not set*" $output]]
    set folder [scratch post]
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=/nonexistent/header.spice \
        SIGNOFF_NETLIST=[file join $root views cdl srdr_and2_1.cdl] SIGNOFF_CORNER=nokit_corner]
    dict for {name value} $params {
        lappend environment SIGNOFF_[string toupper $name]=$value
    }
    set status [catch {exec env {*}$environment tclsh [file join $root benches limits.tcl] $cell 2>@1} output]
    list {*}$first $status [string match "*cannot read the Liberty *skril__nokit_corner.lib*" $output]
} -result {1 1 1 1}

test post-1.2 {an ngspice run that fails exits 1 and names its log} -body {
    set folder [scratch failed]
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=/nonexistent/header.spice \
        SIGNOFF_NETLIST=[file join $root views cdl srdr_and2_1.cdl] SIGNOFF_CORNER=tt_025C_1v80]
    dict for {name value} $params {
        lappend environment SIGNOFF_[string toupper $name]=$value
    }
    set status [catch {exec env {*}$environment tclsh [file join $root benches limits.tcl] $cell 2>@1} output]
    list $status [string match "*limits: *see $folder/limits.log*" $output]
} -result {1 1}

file delete -force [file join [temporaryDirectory] limits_tests]
cleanupTests
