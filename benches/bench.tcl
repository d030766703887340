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

# Per cell: each output rail's dynamic node, the internal stack nodes, the
# deepest pull-down path as its rail and its inputs from top to bottom, the
# nets that swing once when that path fires, for the hand calculation of its
# energy, and the drive load on each output, F.
dict set bench::cells srdr_and2_1 {
    nodes {X dt X_N df}
    internal {st1}
    stack {X {A B}}
    switched {X dt st1 rstb nor1 kt}
    drive_load 15e-15
}

proc bench::get {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "bench: no bench entry for $cell"
    }
    return [dict merge [cells::get $cell] [dict get $cells $cell]]
}

proc bench::node {pin} {
    return [string tolower $pin]
}

# Incomplete input states that decide no output: the stage must stay idle.
proc bench::partial_codes {cell} {
    set info [get $cell]
    set partial {}
    foreach vector [cells::legal_vectors $cell] {
        set spacer 0
        foreach pair [dict get $info pairs] {
            lassign $pair true complement
            if {![dict get $vector $true] && ![dict get $vector $complement]} {
                set spacer 1
            }
        }
        if {$spacer && [llength [cells::high $vector]] && ![llength [cells::firing $cell $vector]]} {
            lappend partial $vector
        }
    }
    return $partial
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

# The main run as a list of windows. Evaluations cover every code-to-code
# transition, then come an idle window, the partial codes, the charge-sharing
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
    lappend windows [list kind eval code [find_code $cell 0 1 0] role share]
    lappend windows [list kind eval code [find_code $cell 1 0 0] role share]
    lappend windows [list kind eval code [find_code $cell "" "" 1]]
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
            set vector [cells::vector $cell [dict get $window code]]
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
        lappend scans [list [node $related] [list $related] [cells::high $side] $output]
    }
    return $scans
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
        foreach pin [concat [driven $cell $window] [list [cells::expected $cell [dict get $window code]]]] {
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
