# The max_transition search: its bisection, the common cap, the test pulse
# and the transitions file it writes, against made-up verdicts.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root char transition.tcl]

proc scratch {name} {
    set folder [file join [temporaryDirectory] transition_tests $name]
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

# A probe that passes a pin's slew up to its threshold in ns, counting its
# rounds in ::probes.
proc threshold_probe {thresholds requests} {
    incr ::probes
    lmap request $requests {
        lassign $request pin slew
        expr {$slew <= [dict get $thresholds $pin] + 1e-12}
    }
}

proc bisect_with {thresholds} {
    set ::probes 0
    set found [transition::bisect [dict keys $thresholds] [list threshold_probe $thresholds] 0.01 0.35]
    return [lsort -stride 2 -index 0 [dict map {pin limit} $found {format %.3f $limit}]]
}

# Bisection

test bisect-1.1 {each pin's limit is its largest passing slew, within 5 ps under its threshold} -body {
    set found [bisect_with {A 0.2 A_N 0.1234 B 0.35 B_N 0.0151}]
    list $found [dict map {pin limit} $found {expr {$limit <= [dict get {A 0.2 A_N 0.1234 B 0.35 B_N 0.0151} $pin]
        && $limit > [dict get {A 0.2 A_N 0.1234 B 0.35 B_N 0.0151} $pin] - 0.005}}] [expr {$::probes <= 8}]
} -result {{A 0.197 A_N 0.123 B 0.350 B_N 0.013} {A 1 A_N 1 B 1 B_N 1} 1}

test bisect-1.2 {unequal thresholds give the same limits whichever pin comes first} -body {
    list [bisect_with {A 0.3 B 0.07}] [bisect_with {B 0.07 A 0.3}]
} -result {{A 0.298 B 0.069} {A 0.298 B 0.069}}

test bisect-1.3 {a threshold just under the widest slew ends under it, one on it passes it} -body {
    list [bisect_with {A 0.349}] [bisect_with {A 0.35}]
} -result {{A 0.345} {A 0.350}}

test bisect-1.4 {a pin that fails even the lightest slew is an error} -body {
    fails {bisect_with {A 0.2 B 0.009}} {*no full pulse from B even at a slew of 0.01 ns}
} -result 1

# The common cap

# A joint verdict that passes while the two largest slews of the code add up
# to no more than total, in ns.
proc sum_joint {limits total caps} {
    lmap value $caps {
        set slews [lsort -real -decreasing [dict values [dict map {pin limit} $limits {expr {min($limit, $value)}}]]]
        expr {[lindex $slews 0] + [lindex $slews 1] <= $total + 1e-12}
    }
}

test cap-1.1 {limits that pass together stay as they are} -body {
    set limits {A 0.2 B 0.1}
    transition::cap $limits [list sum_joint $limits 0.35] 0.01
} -result {A 0.2 B 0.1}

test cap-1.2 {limits that fail together are capped at the largest passing cap, whichever pin is larger} -body {
    set found {}
    foreach limits {{A 0.3 B 0.2} {A 0.2 B 0.3}} {
        lappend found [dict map {pin limit} [transition::cap $limits [list sum_joint $limits 0.4] 0.01] {format %.3f $limit}]
    }
    set found
} -result {{A 0.200 B 0.200} {A 0.200 B 0.200}}

test cap-1.3 {a code that fails together even at the lightest slew is an error} -body {
    set limits {A 0.2 B 0.2}
    fails {transition::cap $limits [list sum_joint $limits 0.015] 0.01} {*every input of a code at a slew of 0.01 ns}
} -result 1

# Test pulse

# A results file of srdr_and2_1 whose loop runs give outputs as wide as widths
# says in ps, 210 ps where it is silent.
proc loop_results {name widths} {
    set path [file join [scratch $name] $name.results]
    set handle [open $path w]
    puts $handle "# srdr_and2_1 tt_025C_1v80 test"
    set count 0
    foreach {related output side} {A X B=1/A_N=0/B_N=0 B X A=1/A_N=0/B_N=0 A_N X_N A=0/B_N=0/B=0 B_N X_N A_N=0/B=0/A=0} {
        set width [expr {[dict exists $widths $related] ? [dict get $widths $related] : 210}]
        puts $handle "loop $related $output $side 90 peak=1.8 rise=3e-10 fall=[expr {3e-10 + $width * 1e-12}]"
        incr count
    }
    puts $handle "end $count"
    close $handle
    return $path
}

test pulse-1.1 {the test pulse is the narrowest loop width over the files, rounded down, whichever file has it} -body {
    set wide [loop_results wide {A 240 B 250}]
    set narrow [loop_results narrow {B_N 197.8}]
    list [transition::test_pulse [list $wide $narrow] 1.8] [transition::test_pulse [list $narrow $wide] 1.8]
} -result {{197 srdr_and2_1} {197 srdr_and2_1}}

test pulse-1.2 {a missing results file, one without loop runs and an empty list fail} -body {
    set empty [file join [scratch empty] empty.results]
    set handle [open $empty w]
    puts $handle "# srdr_and2_1 tt_025C_1v80 test\nend 0"
    close $handle
    list [fails {transition::test_pulse {/nonexistent/nokit.results} 1.8} {*cannot read the results /nonexistent/nokit.results}] \
        [fails {transition::test_pulse [list $empty] 1.8} {*no loop run of srdr_and2_1 from A to X}] \
        [fails {transition::test_pulse {} 1.8} {*no results to take the loop width from}]
} -result {1 1 1}

# The whole search

# The results case of the schematic netlist, as the search's own results.
proc searched_results {} {
    set path [file join [scratch search] srdr_and2_1 tt_025C_1v80 results.txt]
    file mkdir [file dirname $path]
    file copy [file join $::cases srdr_and2_1_tt_025C_1v80.results] $path
    return $path
}

# In place of ngspice, a round gives every run a full pulse while each pin's
# slew is within its threshold and the code's slews add up to no more than
# 0.4 ns, and a peak of 1.0 V otherwise.
proc fake_round {thresholds runs} {
    variable transition::state
    set lines [dict get $transition::state lines]
    foreach run $runs {
        set id [string range [lindex $run 0] 6 end]
        lassign $id - vector slews width
        set passed 1
        set total 0
        foreach word [split $slews /] {
            lassign [split $word =] pin slew
            set total [expr {$total + $slew}]
            if {$slew > [dict get $thresholds $pin] + 1e-12} {
                set passed 0
            }
        }
        if {$total > 0.4 + 1e-12} {
            set passed 0
        }
        set peak [expr {$passed ? 1.8 : 1.0}]
        set rail [expr {[string match "A=1*B=1*" $vector] || [string match "*B=1*A=1*" $vector] ? "X" : "X_N"}]
        set other [expr {$rail eq "X" ? "X_N" : "X"}]
        lappend lines "$id load_X=0.015 load_X_N=0.015 peak_$rail=$peak peak_$other=0.01 end_X=0 end_X_N=0"
    }
    dict set transition::state lines $lines
    dict incr transition::state rounds
    write_results [dict get $transition::state path] [dict get $transition::state header] $lines
    return [results::read [dict get $transition::state path] [dict get $transition::state cell] [dict get $transition::state vdd]]
}

# Alone, A, A_N, B and B_N reach 0.298, 0.35, 0.197 and 0.098 ns. Code 01
# then fails together, and a cap of 0.202 ns brings A_N and B within 0.4 ns.
test search-1.1 {the search writes limits that its own runs back, capped where a code fails together} -body {
    set results [searched_results]
    rename transition::round saved_round
    proc transition::round {runs} {
        return [fake_round {A 0.3 A_N 0.35 B 0.2 B_N 0.1} $runs]
    }
    set status [catch {
        set path [transition::search srdr_and2_1 tt_025C_1v80 /nonexistent/nokit.spice [file dirname $results] [list $results]]
        set figures [results::read $path srdr_and2_1 1.8]
        set limits [lmap pin {A A_N B B_N} {format %.3f [results::max_transition $figures srdr_and2_1 $pin 1.8 0.0225]}]
        list [dict get $figures test_pulse] $limits [dict get $transition::state rounds]
    } result]
    rename transition::round {}
    rename saved_round transition::round
    if {$status} {
        error $result
    }
    set result
} -result {{width 116 from srdr_and2_1} {0.202 0.202 0.197 0.098} 16}

file delete -force [file join [temporaryDirectory] transition_tests]
cleanupTests
