# What the characteriser and the benches need to know of each cell.

namespace eval cells {
    variable cells [dict create]

    # Input slew (20 to 80%) in ns and output load in pF, for every arc table.
    # The drive loads of the _1 and _2 cells, 15 and 30 fF, are grid points.
    variable slews {0.01 0.025 0.06 0.15 0.35}
    variable loads {0.0005 0.002 0.005 0.015 0.03}

    # Pulse runs, in the characterisation deck and the bench alike: time from
    # a run's start to its input edges, and the simulation time step, s.
    variable lead 100e-12
    variable step 2e-12

    # Input pulse widths at half swing, ps, scanned for the narrowest that
    # gives a full output pulse, and how long a scan run goes on after the
    # widest pulse has fallen, s.
    variable pulse_widths {}
    for {set width 40} {$width <= 200} {incr width 5} {
        lappend pulse_widths $width
    }
    variable pulse_settle 700e-12

    # An output pulse counts as full once it passes this share of vdd, and
    # an output rests once it is back at or below the second share.
    variable full_pulse 0.9
    variable rest_level 0.1
}

# Each arc is {related output when}. A rising related pin raises the output
# (every SRDR arc is positive unate), and the falling arc is the self-reset
# after the input falls. The when holds the complement rails of the side
# inputs low, so no arc starts with rstb already low. The firing phase of an
# evaluation ends as the reset net falls, and the self-reset phase follows.
dict set cells::cells srdr_and2_1 {
    inputs {A A_N B B_N}
    outputs {X X_N}
    pairs {{A A_N} {B B_N}}
    functions {X {A & B} X_N {A_N | B_N}}
    reset rstb
    arcs {
        {A X {B & !A_N & !B_N}}
        {B X {A & !A_N & !B_N}}
        {A_N X_N {!A & !B_N}}
        {B_N X_N {!B & !A_N}}
    }
}

# The merged pull-down of the adder paper's sum gate (section 3, Figure 3).
# A and A_N are the bottom devices, each shared by one path of both rails.
dict set cells::cells srdr_xor2_1 {
    inputs {A A_N B B_N}
    outputs {X X_N}
    pairs {{A A_N} {B B_N}}
    functions {X {(A & B_N) | (A_N & B)} X_N {(A & B) | (A_N & B_N)}}
    reset rstb
    arcs {
        {A X {B_N & !A_N & !B}}
        {A_N X {B & !A & !B_N}}
        {B X {A_N & !A & !B_N}}
        {B_N X {A & !A_N & !B}}
        {A X_N {B & !A_N & !B_N}}
        {A_N X_N {B_N & !A & !B}}
        {B X_N {A & !A_N & !B_N}}
        {B_N X_N {A_N & !A & !B}}
    }
}

# X fires on B1 alone, and X_N on B1_N with either of A1_N and A2_N. A side
# rail may be high in a when where it fires neither output, as B1_N does
# under A1 and A2, so that every arc has a side state that completes a code.
dict set cells::cells srdr_ao21_1 {
    inputs {A1 A1_N A2 A2_N B1 B1_N}
    outputs {X X_N}
    pairs {{A1 A1_N} {A2 A2_N} {B1 B1_N}}
    functions {X {B1 | (A1 & A2)} X_N {B1_N & (A1_N | A2_N)}}
    reset rstb
    arcs {
        {A1 X {A2 & !A1_N & !A2_N & !B1}}
        {A2 X {A1 & !A1_N & !A2_N & !B1}}
        {B1 X {!A2 & !B1_N}}
        {A1_N X_N {B1_N & !A1 & !A2_N & !B1}}
        {A2_N X_N {B1_N & !A2 & !A1_N & !B1}}
        {B1_N X_N {A1_N & !A1 & !A2 & !B1}}
    }
}

# The pulse stretcher is a latch, characterised by char/stretch.tcl. X sets
# on a rising edge of the clock pin A and clears while any clear pin is at
# its active level. Each arc is {related output type}.
dict set cells::cells srdr_stretch_1 {
    kind stretch
    inputs {A D D_N RESET_B}
    outputs {X}
    pairs {{D D_N}}
    clock A
    clears {D 1 D_N 1 RESET_B 0}
    arcs {
        {A X rising_edge}
        {D X clear}
        {D_N X clear}
        {RESET_B X clear}
    }
}

proc cells::get {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "cells: no characterisation entry for $cell"
    }
    return [dict get $cells $cell]
}

proc cells::is_stretch {cell} {
    set info [get $cell]
    return [expr {[dict exists $info kind] && [dict get $info kind] eq "stretch"}]
}

proc cells::names {} {
    variable cells
    return [dict keys $cells]
}

# Every input vector that keeps each rail pair off its illegal 1-1 code.
proc cells::legal_vectors {cell} {
    set info [get $cell]
    set inputs [dict get $info inputs]
    set vectors {{}}
    foreach pin $inputs {
        set grown {}
        foreach vector $vectors {
            lappend grown [dict merge $vector [list $pin 0]] [dict merge $vector [list $pin 1]]
        }
        set vectors $grown
    }
    set legal {}
    foreach vector $vectors {
        if {[legal $cell $vector]} {
            lappend legal $vector
        }
    }
    return $legal
}

proc cells::legal {cell vector} {
    foreach pair [dict get [get $cell] pairs] {
        lassign $pair true complement
        if {[dict get $vector $true] && [dict get $vector $complement]} {
            return 0
        }
    }
    return 1
}

# Evaluate a Liberty expression (!, &, |, parentheses) on a vector of 0 and 1.
proc cells::evaluate {expression vector} {
    set text $expression
    if {[regexp {[^A-Za-z0-9_!&|() \t]} $text]} {
        error "cells: cannot read the expression '$expression'"
    }
    set text [string map {& && | ||} $text]
    set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]
    foreach name [lsort -unique $names] {
        if {![dict exists $vector $name]} {
            error "cells: the expression '$expression' names $name, which the vector lacks"
        }
    }
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {[dict get $vector &]}]
    return [expr [subst -nobackslashes $text]]
}

# Complete codes in counting order, first pair most significant. A code is
# the value of each pair's true rail, and its vector drives one rail of each
# pair.
proc cells::codes {cell} {
    set pairs [dict get [get $cell] pairs]
    set codes {}
    for {set value 0} {$value < (1 << [llength $pairs])} {incr value} {
        set code {}
        for {set bit [expr {[llength $pairs] - 1}]} {$bit >= 0} {incr bit -1} {
            lappend code [expr {($value >> $bit) & 1}]
        }
        lappend codes $code
    }
    return $codes
}

proc cells::vector {cell code} {
    set vector [dict create]
    foreach pair [dict get [get $cell] pairs] level $code {
        lassign $pair true complement
        dict set vector $true $level
        dict set vector $complement [expr {!$level}]
    }
    return $vector
}

# The output rails whose function is true for a vector of every input rail.
proc cells::firing {cell vector} {
    set rails {}
    dict for {output function} [dict get [get $cell] functions] {
        if {[evaluate $function $vector]} {
            lappend rails $output
        }
    }
    return $rails
}

# The rails of a vector that are high.
proc cells::high {vector} {
    return [dict keys [dict filter $vector value 1]]
}

proc cells::expected {cell code} {
    set rails [firing $cell [vector $cell $code]]
    if {[llength $rails] != 1} {
        error "cells: code [join $code {}] of $cell fires [llength $rails] output rails"
    }
    return [lindex $rails 0]
}

# The side states of an arc: every legal vector of the other inputs that meets
# the when with the related pin both low and high.
proc cells::side_states {cell arc} {
    lassign $arc related output when
    set states {}
    foreach vector [legal_vectors $cell] {
        if {[dict get $vector $related]} {
            continue
        }
        set high [dict replace $vector $related 1]
        if {![legal $cell $high] || ![evaluate $when $vector] || ![evaluate $when $high]} {
            continue
        }
        lappend states [dict remove $vector $related]
    }
    if {![llength $states]} {
        error "cells: the arc $related to $output of $cell has no legal side state for '$when'"
    }
    return $states
}

# The all-low spacer state, in which the cell rests between evaluations.
proc cells::spacer {cell} {
    set vector [dict create]
    foreach pin [dict get [get $cell] inputs] {
        dict set vector $pin 0
    }
    return $vector
}

# The side state of an arc's pulse-mode energy run: the first one in which
# every other pair carries a code, so that the run is a whole evaluation.
proc cells::energy_state {cell arc} {
    lassign $arc related output
    foreach side [side_states $cell $arc] {
        set vector [dict replace $side $related 1]
        set complete 1
        foreach pair [dict get [get $cell] pairs] {
            lassign $pair true complement
            if {![dict get $vector $true] && ![dict get $vector $complement]} {
                set complete 0
            }
        }
        if {$complete} {
            return $side
        }
    }
    error "cells: the arc $related to $output of $cell has no side state that completes a code"
}

# Whether a run gives a full pulse: the firing rail reaches the full-pulse
# level and every output is back at rest by the end of the run.
proc cells::full {peak ends vdd} {
    variable full_pulse
    variable rest_level
    if {$peak < $full_pulse * $vdd} {
        return 0
    }
    foreach level $ends {
        if {$level > $rest_level * $vdd} {
            return 0
        }
    }
    return 1
}

# The narrowest scanned width from which every wider one gives a full pulse,
# from a dict of output peaks by width in ps. Where even the widest fails, one
# step past it, which fails any limit.
proc cells::fire_width {peaks vdd} {
    variable full_pulse
    set widths [lsort -integer [dict keys $peaks]]
    if {[llength $widths] < 2} {
        error "cells: a pulse scan needs at least two widths"
    }
    set step [expr {[lindex $widths 1] - [lindex $widths 0]}]
    set narrowest [expr {[lindex $widths end] + $step}]
    foreach width [lreverse $widths] {
        if {[dict get $peaks $width] < $full_pulse * $vdd} {
            break
        }
        set narrowest $width
    }
    return $narrowest
}
