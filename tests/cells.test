# The entries of the three SRDR cells, the codes the benches draw from them,
# the case bench generator and the generator of our configuration's rows.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

source [file join $root benches cases.tcl]
source [file join $root signoff rows.tcl]
source [file join $root char results.tcl]

proc scratch {name} {
    set folder [file join [temporaryDirectory] cells_tests $name]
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

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of a cell's bench entry under another name, with changes.
proc variant_cell {name cell changes} {
    dict set cells::cells $name [cells::get $cell]
    dict set bench::cells $name [dict merge [dict get $bench::cells $cell] $changes]
    return $name
}

# Functions

test function-1.1 {every complete code of each cell fires exactly the rail its function names} -body {
    set found {}
    foreach cell {srdr_and2_1 srdr_xor2_1 srdr_ao21_1} {
        lappend found $cell [join [lmap code [cells::codes $cell] {
            string cat [join $code {}] : [cells::expected $cell $code]
        }] { }]
    }
    set found
} -result {srdr_and2_1 {00:X_N 01:X_N 10:X_N 11:X} srdr_xor2_1 {00:X_N 01:X 10:X 11:X_N} srdr_ao21_1 {000:X_N 001:X 010:X_N 011:X 100:X_N 101:X 110:X 111:X}}

test function-1.2 {every arc has a side state that completes a code, and its when holds in each} -body {
    set found {}
    foreach cell {srdr_and2_1 srdr_xor2_1 srdr_ao21_1} {
        foreach arc [dict get [cells::get $cell] arcs] {
            lassign $arc related output when
            set states [cells::side_states $cell $arc]
            set side [cells::energy_state $cell $arc]
            lappend found [expr {[cells::firing $cell [dict replace $side $related 1]] eq [list $output]}]
        }
    }
    lsort -unique $found
} -result 1

# Codes

test early-1.1 {the codes that complete early: A_N or B_N alone in and2, none in xor2} -body {
    list [lmap vector [bench::early_codes srdr_and2_1] {cells::high $vector}] [bench::early_codes srdr_xor2_1]
} -result {{B_N A_N} {}}

test early-1.2 {ao21 completes early on B1 with any A1 and A2 but a complete pair, on A1 and A2 alone, and on B1_N with one complement} -body {
    lmap vector [bench::early_codes srdr_ao21_1] {
        string cat [join [lsort [cells::high $vector]] +] : [bench::window_rail srdr_ao21_1 [list kind eval vector $vector]]
    }
} -result {B1:X A2_N+B1_N:X_N A2_N+B1:X A2+B1:X A1_N+B1_N:X_N A1_N+B1:X A1+B1:X A1+A2:X}

test early-1.3 {the ao21 main run has twice eight codes and its early codes among its evaluations} -body {
    set evals [lsearch -all -inline -index 1 [bench::windows srdr_ao21_1] eval]
    set early [lmap window $evals {
        if {![dict exists $window role] || [dict get $window role] ne "early"} continue
        set window
    }]
    list [llength $evals] [llength $early]
} -result {76 8}

test early-1.4 {a window that fires two rails or none fails rather than naming one} -body {
    list [fails {bench::window_rail srdr_ao21_1 {kind eval vector {A1 0 A1_N 0 A2 0 A2_N 0 B1 0 B1_N 0}}} {*fires 0 output rails*}] \
        [fails {bench::window_rail srdr_xor2_1 {kind eval vector {A 1 A_N 0 B 1 B_N 1}}} {*fires 2 output rails*}]
} -result {1 1}

test deepest-1.1 {the deepest code fires the entry's stack with both its ends on} -body {
    lmap cell {srdr_and2_1 srdr_xor2_1 srdr_ao21_1} {join [bench::deepest_code $cell] {}}
} -result {11 10 110}

test names-1.1 {an input with arcs to both rails names its scans by input and output} -body {
    list [lmap scan [bench::input_scans srdr_xor2_1] {lindex $scan 0}] [lmap scan [bench::input_scans srdr_ao21_1] {lindex $scan 0}]
} -result {{a_x a_n_x b_x b_n_x a_x_n a_n_x_n b_x_n b_n_x_n} {a1 a2 b1 a1_n a2_n b1_n}}

# A pin's min_pulse_width

# Pulse runs of srdr_xor2_1's A: the arc to X fires from 70 ps and the arc to
# X_N from the given width on.
proc xor_pulses {other} {
    set pulses [dict create]
    foreach width {60 65 70 75 80 85 90} {
        dict set pulses [list A X $width] [dict create peak [expr {$width >= 70 ? 1.8 : 0.5}]]
        dict set pulses [list A X_N $width] [dict create peak [expr {$width >= $other ? 1.8 : 0.5}]]
    }
    return [dict create pulses $pulses]
}

test width-1.1 {a pin's min_pulse_width is the wider of its arcs' in either order} -body {
    list [results::pin_pulse_width [xor_pulses 80] srdr_xor2_1 A 1.8] [results::pin_pulse_width [xor_pulses 65] srdr_xor2_1 A 1.8]
} -result {80 70}

test width-1.2 {a pin with a missing arc's runs, or of no arc, fails} -body {
    set figures [xor_pulses 80]
    dict for {key run} [dict get $figures pulses] {
        if {[lindex $key 1] eq "X_N"} {
            dict unset figures pulses $key
        }
    }
    list [fails {results::pin_pulse_width $figures srdr_xor2_1 A 1.8} {*no pulse runs of A to X_N*}] \
        [fails {results::pin_pulse_width $figures srdr_xor2_1 C 1.8} {*has no arc from C*}]
} -result {1 1}

# The case bench

test cases-1.1 {the and2 case bench glitches each path and both parallel inputs, then holds B late} -body {
    lassign [cases::schedule srdr_and2_1] events glitches lates stop
    set glitched {}
    foreach at $glitches {
        lappend glitched [lsort [lmap event [lsearch -all -inline -exact -index 1 $events glitch] {
            if {[lindex $event 2] != $at} continue
            lindex $event 0
        }]]
    }
    lassign [lindex $lates 0] next node rail
    list $glitched [lmap event [lsearch -all -inline -exact -index 1 $events held] {
        list [lindex $event 0] [format %.3g [lindex $event 2]]
    }] [format %.3g $next] $node $rail [format %.3g $stop]
} -result {{{A B} A_N B_N {A_N B_N}} {{B 1.5e-08}} 1.65e-08 st1 X 1.9e-08}

test cases-1.2 {every stack node of xor2 and ao21 has a late case and every input is glitched} -body {
    set found {}
    foreach cell {srdr_xor2_1 srdr_ao21_1} {
        lassign [cases::schedule $cell] events glitches lates
        lappend found [lsort -unique [lmap late $lates {lindex $late 1}]] \
            [lsort -unique [lmap event [lsearch -all -inline -exact -index 1 $events glitch] {lindex $event 0}]]
    }
    set found
} -result {{sf1 st1} {A A_N B B_N} {sf1 sf2 st1} {A1 A1_N A2 A2_N B1 B1_N}}

test cases-1.3 {the deck names its generator, takes the CDL's port order and folds every glitch into its figures} -body {
    set deck [file join [scratch deck] cases.spice]
    cases::write srdr_and2_1 [file join $tests_dir cases srdr_and2_1_ports.spice] $deck
    set text [slurp $deck]
    list [string match "* generated by benches/cases.tcl" [lindex [split $text \n] 0]] \
        [regexp -line {^xdut x_n x vpwr vpwr vgnd vgnd b_n b a_n a srdr_and2_1$} $text] \
        [regexp -line {^\.meas tran glitch_all_node_pct param='100 \* min\(min\(min\(min\(min\(min\(min\(g1_dt, g1_df\), g2_dt\), g2_df\), g3_dt\), g3_df\), g4_dt\), g4_df\) / vdd'$} $text]
} -result {1 1 1}

test cases-1.4 {ngspice's two-argument min and max nest in the given order} -body {
    list [cases::fold min {a}] [cases::fold max {a b c}]
} -result {a {max(max(a, b), c)}}

test cases-1.5 {an entry without glitches or late cases, or with a pin it lacks, fails} -body {
    list [fails {cases::schedule [variant_cell nokit_no_glitch srdr_and2_1 {glitches {}}]} {*lists no glitches*}] \
        [fails {cases::schedule [variant_cell nokit_no_late srdr_and2_1 {late {}}]} {*lists no late*}] \
        [fails {cases::schedule [variant_cell nokit_bad_pin srdr_and2_1 {glitches {{A C}}}]} {*has no input C to glitch*}]
} -result {1 1 1}

test cases-1.6 {a late case whose held input is not in its code, whose code fires no rail, or whose next code fires the watched rail fails} -body {
    list [fails {cases::schedule [variant_cell nokit_held srdr_and2_1 {late {{{A_N B} A {A B_N} st1 X}}}]} {*late input A*not in its first code*}] \
        [fails {cases::schedule [variant_cell nokit_partial srdr_and2_1 {late {{{B} B {A B_N} st1 X}}}]} {*late code B*does not fire one rail*}] \
        [fails {cases::schedule [variant_cell nokit_fires srdr_and2_1 {late {{{A_N B} B {A B} st1 X}}}]} {*fires X, which it must spare*}]
} -result {1 1 1}

# Rows

test rows-1.1 {each cell has 44 rows and 5 benches, named with its deepest code and its chained pair} -body {
    set found {}
    foreach cell {srdr_and2_1 srdr_xor2_1 srdr_ao21_1} {
        set text [rows::cell $cell]
        lappend found [regexp -all "name = \"${cell}_" $text] \
            [regexp -inline {energy_code\d+_fj} $text] [regexp -inline {through \S+ and \S+,} $text]
    }
    set found
} -result {49 energy_code11_fj {{through A and A_N,}} 49 energy_code10_fj {{through A and A_N,}} 49 energy_code110_fj {{through A1 and A1_N,}}}

test rows-1.2 {the written file says it was generated and holds every cell's rows} -body {
    set path [file join [scratch rows] rows.toml]
    rows::write $path {srdr_and2_1 srdr_ao21_1}
    set text [slurp $path]
    list [lindex [split $text \n] 0] [regexp -all {\[\[spec\]\]} $text] [regexp -all {\[\[bench\]\]} $text]
} -result {{# Generated by signoff/rows.tcl: the benches and rows of srdr_and2_1, srdr_ao21_1.} 88 10}

test rows-1.3 {a cell with no bench entry fails} -body {
    fails {rows::cell nokit_and2_1} {*no bench entry for nokit_and2_1*}
} -result 1

file delete -force [file join [temporaryDirectory] cells_tests]
cleanupTests
