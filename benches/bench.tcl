# The pulse and margin bench of an SRDR cell: what it applies and when.
# gen.tcl writes the deck from this schedule and measure.tcl reads the
# waveforms back against the same schedule, so the two cannot drift apart.
# Every window is one evaluation period long.

source [file join [file dirname [file normalize [info script]]] .. char cells.tcl]

namespace eval bench {
    variable cells [dict create]

    # The hold run's time step and its largest step, s. The pulse runs take
    # their lead, step and scan from char/cells.tcl, as characterisation does.
    variable hold_step 10e-12
    variable hold_max_step 1e-9
}

# Per cell: each output rail's dynamic node, the deepest pull-down path as
# its rail and its inputs from top to bottom, each stack node with the rails
# it feeds and the inputs of its paths, the nets
# that swing once when the deepest path fires, for the hand calculation of
# its energy, and the drive load on each output, F. The case bench takes the
# input sets that it glitches, each pull-down path and each rail's parallel
# inputs together, and its late cases, each as the first code, the bottom
# input held late, the next code, the stack node and the rail opened onto it.
dict set bench::cells srdr_and2_1 {
    nodes {X dt X_N df}
    stack {X {A B}}
    stack_nodes {st1 {X {A B}}}
    switched {X dt st1 rstb nor1 kt}
    drive_load 15e-15
    glitches {{A B} {A_N} {B_N} {A_N B_N}}
    late {{{A_N B} B {A B_N} st1 X}}
}

# The merged xor pull-down shares st1 and sf1 between the rails, so the
# stack nodes name every rail they feed and every input whose paths run
# through them, for the reset rule.
dict set bench::cells srdr_xor2_1 {
    nodes {X dt X_N df}
    stack {X {B_N A}}
    stack_nodes {st1 {{X X_N} {A B B_N}} sf1 {{X X_N} {A_N B B_N}}}
    switched {X dt st1 rstb nor1 kt}
    drive_load 15e-15
    glitches {{B_N A} {B A_N} {B A} {B_N A_N} {A A_N B B_N}}
    late {
        {{A B_N} A {A_N B} st1 X_N}
        {{A B_N} A {A_N B_N} st1 X}
        {{A_N B} A_N {A B} sf1 X}
        {{A_N B} A_N {A B_N} sf1 X_N}
    }
}

dict set bench::cells srdr_ao21_1 {
    nodes {X dt X_N df}
    stack {X {A1 A2}}
    stack_nodes {st1 {X {A1 A2}} sf1 {X_N {A1_N B1_N}} sf2 {X_N {A2_N B1_N}}}
    switched {X dt st1 sf1 sf2 rstb nor1 kt}
    drive_load 15e-15
    glitches {{B1} {A1 A2} {A1_N B1_N} {A2_N B1_N} {B1 A1 A2} {A1_N A2_N B1_N}}
    late {
        {{A1_N A2 B1} A2 {A1 A2_N B1_N} st1 X}
        {{A1 A2 B1_N} B1_N {A1_N A2 B1} sf1 X_N}
        {{A1 A2 B1_N} B1_N {A1 A2_N B1} sf2 X_N}
    }
}

# An entry with its cell's characterisation entry, and its stack nodes as
# the list internal.
proc bench::get {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "bench: no bench entry for $cell"
    }
    set info [dict merge [cells::get $cell] [dict get $cells $cell]]
    dict set info internal [dict keys [dict get $info stack_nodes]]
    return $info
}

proc bench::node {pin} {
    return [string tolower $pin]
}

# Legal input states in which some pair still rests at the spacer.
proc bench::incomplete {cell} {
    set pairs [dict get [get $cell] pairs]
    set found {}
    foreach vector [cells::legal_vectors $cell] {
        foreach pair $pairs {
            lassign $pair true complement
            if {![dict get $vector $true] && ![dict get $vector $complement]} {
                lappend found $vector
                break
            }
        }
    }
    return $found
}

# Incomplete input states that decide no output: the stage must stay idle.
proc bench::partial_codes {cell} {
    set partial {}
    foreach vector [incomplete $cell] {
        if {[llength [cells::high $vector]] && ![llength [cells::firing $cell $vector]]} {
            lappend partial $vector
        }
    }
    return $partial
}

# Incomplete input states that decide one output all the same, as B1 alone
# does in srdr_ao21_1: the stage must fire that rail.
proc bench::early_codes {cell} {
    set early {}
    foreach vector [incomplete $cell] {
        if {[llength [cells::firing $cell $vector]] == 1} {
            lappend early $vector
        }
    }
    return $early
}

# A de Bruijn sequence of code indices, closed on its first code, so that
# every ordered pair of codes follows once.
proc bench::code_order {count} {
    set sequence {}
    set word {0 0 0}
    lyndon 1 1 $count word sequence
    lappend sequence [lindex $sequence 0]
    return $sequence
}

proc bench::lyndon {t p count wordName sequenceName} {
    upvar 1 $wordName word $sequenceName sequence
    if {$t > 2} {
        if {2 % $p == 0} {
            lappend sequence {*}[lrange $word 1 $p]
        }
        return
    }
    lset word $t [lindex $word [expr {$t - $p}]]
    lyndon [expr {$t + 1}] $p $count word sequence
    for {set symbol [expr {[lindex $word [expr {$t - $p}]] + 1}]} {$symbol < $count} {incr symbol} {
        lset word $t $symbol
        lyndon [expr {$t + 1}] $t $count word sequence
    }
}

# The first complete code that meets a condition on the stack's rails and
# leaves the stack's output rail either quiet or firing.
proc bench::find_code {cell top bottom fires} {
    set info [get $cell]
    lassign [dict get $info stack] rail inputs
    foreach code [cells::codes $cell] {
        set vector [cells::vector $cell $code]
        if {$top ne "" && [dict get $vector [lindex $inputs 0]] != $top} {
            continue
        }
        if {$bottom ne "" && [dict get $vector [lindex $inputs end]] != $bottom} {
            continue
        }
        if {[expr {[lsearch [cells::firing $cell $vector] $rail] >= 0}] == $fires} {
            return $code
        }
    }
    error "bench: $cell has no code with top $top and bottom $bottom that [expr {$fires ? {fires} : {spares}}] $rail"
}

# The code that fires the deepest stack with both its ends on.
proc bench::deepest_code {cell} {
    return [find_code $cell 1 1 1]
}

# The input vector of an evaluation window, and the one rail it must fire.
proc bench::window_vector {cell window} {
    if {[dict exists $window code]} {
        return [cells::vector $cell [dict get $window code]]
    }
    return [dict get $window vector]
}

proc bench::window_rail {cell window} {
    set rails [cells::firing $cell [window_vector $cell $window]]
    if {[llength $rails] != 1} {
        error "bench: a window of $cell fires [llength $rails] output rails"
    }
    return [lindex $rails 0]
}

# The main run as a list of windows. Evaluations cover every code-to-code
# transition, then come an idle window, the partial codes, the codes that
# complete early, the charge-sharing
# pair (bottom of the deepest stack without its top, then the top without the
# bottom), and the noise glitch after a reset with the cell idle.
proc bench::windows {cell} {
    set codes [cells::codes $cell]
    set windows [list {kind idle}]
    foreach index [code_order [llength $codes]] {
        lappend windows [list kind eval code [lindex $codes $index]]
    }
    lappend windows {kind idle role idle_energy}
    foreach vector [partial_codes $cell] {
        lappend windows [list kind partial vector $vector]
    }
    foreach vector [early_codes $cell] {
        lappend windows [list kind eval vector $vector role early]
    }
    lappend windows [list kind eval code [find_code $cell 0 1 0] role share]
    lappend windows [list kind eval code [find_code $cell 1 0 0] role share]
    lappend windows [list kind eval code [deepest_code $cell]]
    lappend windows {kind idle}
    lappend windows {kind glitch}
    return $windows
}

# The windows of the drive run: the main run's first idle window and its
# evaluations over every code-to-code transition, replayed with the drive
# load on each output.
proc bench::drive_windows {cell} {
    set count [llength [code_order [llength [cells::codes $cell]]]]
    return [lrange [windows $cell] 0 $count]
}

# The input rails that a window drives high, or to the glitch level.
proc bench::driven {cell window} {
    switch -- [dict get $window kind] {
        eval {
            set vector [window_vector $cell $window]
        }
        partial {
            set vector [dict get $window vector]
        }
        glitch {
            return [lindex [dict get [get $cell] stack] 1]
        }
        default {
            return {}
        }
    }
    return [cells::high $vector]
}

# Scan runs for fire_width_ps: each arc's input pulsed with its side inputs
# held as in characterisation, and each complete code with all its inputs
# pulsed. Each is {name pulsed held rail}.
proc bench::input_scans {cell} {
    set scans {}
    foreach arc [dict get [get $cell] arcs] {
        lassign $arc related output
        set side [lindex [cells::side_states $cell $arc] 0]
        lappend scans [list [arc_name $cell $arc] [list $related] [cells::high $side] $output]
    }
    return $scans
}

# An arc's name in run and figure names: its input, with its output where
# the input has arcs to both rails.
proc bench::arc_name {cell arc} {
    lassign $arc related output
    if {[llength [lsearch -all -index 0 [dict get [get $cell] arcs] $related]] > 1} {
        return [node $related]_[node $output]
    }
    return [node $related]
}

proc bench::scans {cell} {
    set scans [input_scans $cell]
    foreach code [cells::codes $cell] {
        lappend scans [list code[join $code {}] [cells::high [cells::vector $cell $code]] {} [cells::expected $cell $code]]
    }
    return $scans
}

# Pulses on each pin over the evaluation windows of the main run, and how
# many evaluations there are: the activity that a power tool is given.
proc bench::activity {cell} {
    set info [get $cell]
    set pulses [dict create]
    foreach pin [concat [dict get $info inputs] [dict get $info outputs]] {
        dict set pulses $pin 0
    }
    set evals 0
    foreach window [windows $cell] {
        if {[dict get $window kind] ne "eval"} {
            continue
        }
        incr evals
        foreach pin [concat [driven $cell $window] [list [window_rail $cell $window]]] {
            dict incr pulses $pin
        }
    }
    return [dict create evals $evals pulses $pulses]
}

# Vectors that the runs write, in their column order after time.
proc bench::hold_columns {cell} {
    set info [get $cell]
    set columns [lmap pin [dict get $info outputs] {string cat "v([node $pin])"}]
    foreach {rail dynamic} [dict get $info nodes] {
        lappend columns "v(xdut.$dynamic)"
    }
    return $columns
}

proc bench::main_columns {cell} {
    set info [get $cell]
    set columns [lmap pin [dict get $info inputs] {string cat "v([node $pin])"}]
    lappend columns {*}[hold_columns $cell]
    foreach internal [dict get $info internal] {
        lappend columns "v(xdut.$internal)"
    }
    lappend columns "v(xdut.[dict get $info reset])" vpwr#branch
    return $columns
}

proc bench::drive_columns {cell} {
    set info [get $cell]
    return [lmap pin [concat [dict get $info inputs] [dict get $info outputs]] {string cat "v([node $pin])"}]
}

proc bench::scan_columns {cell} {
    return [lmap pin [dict get [get $cell] outputs] {string cat "v([node $pin])"}]
}
