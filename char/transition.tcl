# Each input's max_transition for one cell at one corner. Inside a block every
# SRDR input is another SRDR output, never narrower than the narrowest loop
# width of the library's cells, so every test pulse is that wide at half swing
# (or as wide as its ramp, if longer) with a flat top at vdd. The largest slew
# that still gives a full pulse into max_capacitance is found by bisection,
# each input alone with the others at the specification's edges, then with
# every input of a code at its own limit. Each round of the search is one
# ngspice deck, and every run goes into the transitions file.
#
#   tclsh char/transition.tcl CELL CORNER NETLIST FOLDER RESULTS ...
#
# RESULTS are the results files of every SRDR cell of the library at the
# corner, this cell's among them.

set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]

namespace eval transition {
    # Resolution of the search, ns.
    variable step 0.005
}

# The narrowest loop width over the given results files, in whole ps rounded
# down, and the cell that has it.
proc transition::test_pulse {paths vdd} {
    set loops {}
    set least Inf
    set from ""
    foreach path $paths {
        if {![file readable $path]} {
            error "transition: cannot read the results $path"
        }
        set handle [open $path]
        set first [gets $handle]
        close $handle
        if {![regexp {^# (\S+) } $first -> cell]} {
            error "transition: $path does not name its cell"
        }
        set width [results::loop_width [results::read $path $cell $vdd] $cell]
        lappend loops $width
        if {$width < $least} {
            set least $width
            set from $cell
        }
    }
    if {$from eq ""} {
        error "transition: no results to take the loop width from"
    }
    return [list [results::test_pulse_width $loops] $from]
}

proc transition::midpoint {low high} {
    return [expr {round(($low + $high) / 2.0 * 1e3) / 1e3}]
}

# Bisection of each pin's largest passing slew between low and high, ns.
# probe takes a list of {pin slew} requests and returns a pass flag for
# each. All pins move together, one probe a round.
proc transition::bisect {pins probe low high} {
    variable step
    set requests {}
    foreach pin $pins {
        lappend requests [list $pin $low] [list $pin $high]
    }
    set flags [{*}$probe $requests]
    set found [dict create]
    set ranges [dict create]
    foreach pin $pins {low_passes high_passes} $flags {
        if {!$low_passes} {
            error "transition: no full pulse from $pin even at a slew of $low ns"
        }
        if {$high_passes} {
            dict set found $pin $high
        } else {
            dict set ranges $pin [list $low $high]
        }
    }

    while {[dict size $ranges]} {
        set requests {}
        dict for {pin range} $ranges {
            lappend requests [list $pin [midpoint {*}$range]]
        }
        foreach request $requests passes [{*}$probe $requests] {
            lassign $request pin slew
            lassign [dict get $ranges $pin] a b
            if {$passes} {
                set a $slew
            } else {
                set b $slew
            }
            if {$b - $a <= $step + 1e-9} {
                dict set found $pin $a
                dict unset ranges $pin
            } else {
                dict set ranges $pin [list $a $b]
            }
        }
    }
    return $found
}

# The limits lowered, where needed, to the largest common cap at which every
# code passes with each input at the lesser of its limit and the cap.
# joint takes a list of caps and returns a pass flag for each.
proc transition::cap {limits joint low} {
    variable step
    set high [tcl::mathfunc::max {*}[dict values $limits]]
    lassign [{*}$joint [list $high $low]] high_passes low_passes
    if {$high_passes} {
        return $limits
    }
    if {!$low_passes} {
        error "transition: no full pulse with every input of a code at a slew of $low ns"
    }
    set a $low
    set b $high
    while {$b - $a > $step + 1e-9} {
        set middle [midpoint $a $b]
        if {[lindex [{*}$joint [list $middle]] 0]} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [dict map {pin limit} $limits {expr {min($limit, $a)}}]
}

# The search against ngspice: each round writes a deck of the runs its
# requests need, runs it, and reads the verdicts back from the file.
namespace eval transition {
    variable state
}

proc transition::round {runs} {
    variable state
    dict with state {
        incr rounds
        set deck [file join $folder transition_$rounds.spice]
        set count [deck::write_runs $cell $corner $netlist $deck $runs]
        lappend lines {*}[run_ngspice $cell $corner $deck $count]
        write_results $path $header $lines
    }
    return [results::read [dict get $state path] [dict get $state cell] [dict get $state vdd]]
}

proc transition::passes {figures code slews} {
    variable state
    set key [list $code [lsort -stride 2 -index 0 [dict map {pin slew} $slews {expr {double([deck::number $slew])}}]] [dict get $state width]]
    dict for {run_key run} [dict get $figures transitions] {
        lassign $run_key c s w
        if {$c eq [lindex $key 0] && $w == [lindex $key 2] && [same $s [lindex $key 1]]} {
            return [results::full_run [dict get $state cell] $code $run [dict get $state vdd]]
        }
    }
    error "transition: the deck gave no run of code [join $code {}] at $slews"
}

proc transition::same {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {pin slew} $a {
        if {![dict exists $b $pin] || abs($slew - [dict get $b $pin]) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Runs with one input at the requested slew and the others at the edge.
proc transition::single {requests} {
    variable state
    dict with state {}
    set runs {}
    set asked {}
    foreach request $requests {
        lassign $request pin slew
        foreach code [cells::codes $cell] {
            set pulsed [cells::high [cells::vector $cell $code]]
            if {$pin ni $pulsed} {
                continue
            }
            set slews [dict create]
            foreach other $pulsed {
                dict set slews $other [expr {$other eq $pin ? $slew : $edge}]
            }
            lappend runs [deck::transition_run $cell $corner $code $slews $width $loads]
            lappend asked [list [llength $runs] $request $code $slews]
        }
    }
    set figures [round $runs]
    set flags {}
    foreach request $requests {
        set passed 1
        foreach entry $asked {
            lassign $entry - asked_request code slews
            if {$asked_request eq $request && ![passes $figures $code $slews]} {
                set passed 0
            }
        }
        lappend flags $passed
    }
    return $flags
}

# Runs of every code with each input at the lesser of its limit and a cap.
proc transition::joint {caps} {
    variable state
    dict with state {}
    set runs {}
    set asked {}
    foreach value $caps {
        foreach code [cells::codes $cell] {
            set slews [dict create]
            foreach pin [cells::high [cells::vector $cell $code]] {
                dict set slews $pin [expr {min([dict get $limits $pin], $value)}]
            }
            lappend runs [deck::transition_run $cell $corner $code $slews $width $loads]
            lappend asked [list $value $code $slews]
        }
    }
    set figures [round $runs]
    set flags {}
    foreach value $caps {
        set passed 1
        foreach entry $asked {
            lassign $entry asked_value code slews
            if {$asked_value == $value && ![passes $figures $code $slews]} {
                set passed 0
            }
        }
        lappend flags $passed
    }
    return $flags
}

proc transition::search {cell corner_name netlist folder paths} {
    variable state
    set root [file dirname $::here]
    set corner [corners::get [file join $root signoff skril.limits.toml] $corner_name]
    set vdd [dict get $corner vdd]
    set own [lsearch -inline -glob $paths */$cell/$corner_name/results.txt]
    if {$own eq ""} {
        error "transition: the results of $cell at $corner_name are not among $paths"
    }
    set figures [results::read $own $cell $vdd]
    set loads [dict create]
    foreach output [dict get [cells::get $cell] outputs] {
        dict set loads $output [results::max_capacitance $figures $cell $output $vdd]
    }
    lassign [test_pulse $paths $vdd] width from
    set edge [deck::edge_slew $corner]

    file mkdir $folder
    set path [file join $folder transitions.txt]
    file delete -force $path
    set header "# $cell $corner_name transitions written by char/transition.tcl from $netlist"
    set state [dict create cell $cell corner $corner netlist $netlist folder $folder path $path header $header \
        vdd $vdd width $width edge $edge loads $loads limits {} rounds 0 lines [list "test_pulse $width $from"]]

    set low [lindex $cells::slews 0]
    set high [lindex $cells::slews end]
    set limits [bisect [dict get [cells::get $cell] inputs] transition::single $low $high]
    dict set state limits $limits
    set limits [cap $limits transition::joint $low]

    set lines [dict get $state lines]
    dict for {pin limit} $limits {
        lappend lines "limit $pin [deck::number $limit]"
    }
    write_results $path $header $lines
    return $path
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh char/transition.tcl CELL CORNER NETLIST FOLDER RESULTS ..."
        exit 2
    }
    if {[catch {transition::search {*}[lrange $argv 0 3] [lrange $argv 4 end]} message]} {
        puts stderr $message
        exit 1
    }
}
