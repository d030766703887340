# The stretcher's pulse bench: its schedule, its deck and its figures, on
# waveforms with known answers.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root benches stretch_measure.tcl]
source [file join $tests_dir lib waves.tcl]

set cell srdr_stretch_1
set params {vdd 1.8 w_in 150e-12 t_edge 30e-12 t_period 2e-9 c_load 2e-15 glitch_amp 0.5
            glitch_w 200e-12 glitch_edge 50e-12 hold_t 10e-6 hold_level 0.1}
set vdd 1.8
set period 2e-9
set ramp 37.5e-12
set edge 20e-12
set hand_netlist [file join $cases stretch_hand.spice]

proc scratch {name} {
    set folder [file join [temporaryDirectory] stretch_tests $name]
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

# A bound of a row of the locked specification.
proc limit {row key} {
    set handle [open [file join $::root signoff skril.limits.toml]]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"$" $block] && [regexp -line "^$key = (\\S+)$" $block -> value]} {
            return $value
        }
    }
    error "no $key for $row in the specification"
}

# The deck's PWL points of an input as numbers at the test's corner.
proc input_points {pin} {
    set map [list t_period $::period ramp $::ramp w_in 150e-12 vdd $::vdd "{" "" "}" ""]
    return [lmap point [stretch::points $pin] {expr [string map $map $point]}]
}

# The half-swing crossing of a pulse that starts at start: the deck's edges
# are linear ramps, so both senses cross half way up the ramp.
proc crossing {from start} {
    return [expr {$from + $start + $::ramp / 2}]
}

# The runs as an ideal stretcher would give them. Each window holds the
# pulses of its watched nets, each {rise width peak rest} with rise and fall
# at half swing (width "" never falls, rest is held to the window's end),
# droops {{net time level}} that dip a net to level at time, and the supply
# current of xdut for 200 ps after A.
#
# X sets 90 ps after A and clears 130 ps after the release. The xor fires
# for 200 ps, 100 ps after B or B_N, and each operand's stretcher sets 90 ps
# after its rail and clears 130 ps after the xor.
proc ideal {} {
    set dut {}
    set index 0
    foreach window [stretch::windows] {
        set from [expr {$index * $::period}]
        set entry [dict create from $from pulses {} droops {} current 0]
        if {[dict get $window kind] eq "set"} {
            set rise [expr {[crossing $from [lindex [dict get $window a] 0]] + 90e-12}]
            set fall [expr {[crossing $from [lindex [dict get $window release] 1]] + 130e-12}]
            dict set entry pulses [list x [list [list $rise [expr {$fall - $rise}] $::vdd 0]]]
            dict set entry current 100e-6
        }
        lappend dut $entry
        incr index
    }
    set pair {}
    set index 0
    foreach window [stretch::pair_windows] {
        set from [expr {$index * $::period}]
        set entry [dict create from $from pulses {} droops {}]
        if {[dict get $window kind] eq "code"} {
            set p [dict get $window p]
            set fire [expr {[crossing $from [expr {$cells::lead + $stretch::late}]] + 100e-12}]
            set rise [expr {[crossing $from $cells::lead] + 90e-12}]
            set rail [expr {$p != [dict get $window b] ? "pair_x" : "pair_x_n"}]
            dict set entry pulses [list \
                $rail [list [list $fire 200e-12 $::vdd 0]] \
                [expr {$p ? "stretched" : "stretched_n"}] [list [list $rise [expr {$fire + 130e-12 - $rise}] $::vdd 0]]]
        }
        lappend pair $entry
        incr index
    }
    return [dict create dut $dut pair $pair]
}

# Changes one window's key in a run plan: part is dut or pair.
proc with {planName part index key value} {
    upvar 1 $planName plan
    set entries [dict get $plan $part]
    set entry [lindex $entries $index]
    dict set entry $key $value
    lset entries $index $entry
    dict set plan $part $entries
}

proc pulses_of {plan part index net} {
    set pulses [dict get [lindex [dict get $plan $part] $index] pulses]
    return [expr {[dict exists $pulses $net] ? [dict get $pulses $net] : {}}]
}

proc set_pulses {planName part index net pulses} {
    upvar 1 $planName plan
    set entry [lindex [dict get $plan $part] $index]
    set all [dict get $entry pulses]
    dict set all $net $pulses
    with plan $part $index pulses $all
}

# The points of one watched net over a run, from its start level.
proc net_points {plan part net start} {
    set edge $::edge
    set points [list 0.0 $start]
    if {$start != 0} {
        lappend points 10e-12 $start 30e-12 0
    }
    foreach entry [dict get $plan $part] {
        set to [expr {[dict get $entry from] + $::period}]
        set pulses [dict get $entry pulses]
        set marks {}
        if {[dict exists $pulses $net]} {
            foreach pulse [dict get $pulses $net] {
                lassign $pulse rise width peak rest
                lappend marks [list [expr {$rise - $edge / 2}] 0] [list [expr {$rise + $edge / 2}] $peak]
                if {$width eq ""} {
                    lappend marks [list $to $peak] [list [expr {$to + $edge}] 0]
                    continue
                }
                lappend marks [list [expr {$rise + $width - $edge / 2}] $peak] [list [expr {$rise + $width + $edge / 2}] $rest]
                if {$rest != 0} {
                    lappend marks [list $to $rest] [list [expr {$to + $edge}] 0]
                }
            }
        }
        foreach droop [dict get $entry droops] {
            lassign $droop name time level
            if {$name eq $net} {
                lappend marks [list [expr {$time - $edge}] $::vdd] [list $time $level] [list [expr {$time + $edge}] $::vdd]
            }
        }
        foreach mark [lsort -real -index 0 $marks] {
            lappend points {*}$mark
        }
    }
    return $points
}

proc supply_points {plan} {
    set points {0.0 0}
    foreach entry [dict get $plan dut] {
        set current [dict get $entry current]
        if {$current != 0} {
            set start [expr {[dict get $entry from] + $cells::lead + $::ramp}]
            lappend points $start 0 [expr {$start + 1e-15}] [expr {-$current}] \
                [expr {$start + 200e-12}] [expr {-$current}] [expr {$start + 200e-12 + 1e-15}] 0
        }
    }
    return $points
}

# Writes one run's file, in the deck's column order.
proc write_run {folder run plan} {
    set start [expr {[dict get [stretch::runs] $run] ? $::vdd : 0}]
    set columns [dict create]
    foreach column [stretch::columns] {
        regexp {^v\((.*)\)$} $column -> net
        switch -- $column {
            vpwr#branch { dict set columns $column [supply_points $plan] }
            vpwr_pair#branch { dict set columns $column {0.0 0} }
            v(x) { dict set columns $column [net_points $plan dut x $start] }
            v(stretched) - v(stretched_n) - v(pair_x) - v(pair_x_n) {
                dict set columns $column [net_points $plan pair $net 0]
            }
            default { dict set columns $column [input_points [string toupper $net]] }
        }
    }
    return [waves::write [file join $folder $run] $columns [expr {[stretch::window_count] * $::period}]]
}

# The leakage is large enough to show in the energy of a window.
proc write_leak {folder {x 1e-9}} {
    set handle [open [file join $folder leak] w]
    puts $handle " vpwr  vpwr#branch  v(x)\n 1.8e+00 -1e-7 $x"
    close $handle
}

# The figures of a folder with both runs, the first plan for the run that
# starts set and the second for the one that starts clear.
proc folder_of {name set_plan {clear_plan ""}} {
    if {$clear_plan eq ""} {
        set clear_plan $set_plan
    }
    set folder [scratch $name]
    write_run $folder set_start $set_plan
    write_run $folder clear_start $clear_plan
    write_leak $folder
    return $folder
}

proc figures_of {name set_plan {clear_plan ""}} {
    set folder [folder_of $name $set_plan $clear_plan]
    return [stretch::figures $::cell $folder $::params $::hand_netlist]
}

proc windows_of {kind} {
    set found {}
    set index 0
    foreach window [stretch::windows] {
        if {[dict get $window kind] eq $kind} {
            lappend found $index
        }
        incr index
    }
    return $found
}

proc held_windows {} {
    set found {}
    set index 0
    foreach window [stretch::pair_windows] {
        if {[dict exists $window held] && [dict get $window held]} {
            lappend found $index
        }
        incr index
    }
    return $found
}

set plan [ideal]
set sets [windows_of set]
set idles [windows_of idle]

# Schedule

test schedule-1.1 {at least 8 A pulses, every release pin after A, while A is held and with no A} -body {
    set after {}
    set during {}
    set alone {}
    set pulses 0
    foreach window [stretch::windows] {
        if {[dict exists $window a]} {
            incr pulses
        }
        if {![dict exists $window release]} {
            continue
        }
        lassign [dict get $window release] pin start
        switch -- [dict get $window kind] {
            release { lappend alone $pin }
            set {
                lassign [dict get $window a] a_start a_width
                set a_end [expr {$a_start + ($a_width eq "w_in" ? 150e-12 : $a_width)}]
                if {$start < $a_end} {
                    lappend during $pin
                } else {
                    lappend after $pin
                }
            }
        }
    }
    list [expr {$pulses >= [limit srdr_stretch_1_evals min]}] [lsort -unique $after] [lsort -unique $during] [lsort -unique $alone]
} -result {1 {D D_N RESET_B} {D D_N RESET_B} {D D_N RESET_B}}

test schedule-1.2 {each blocked A pulse rises while its clear is held} -body {
    lmap index [windows_of blocked] {
        set window [lindex [stretch::windows] $index]
        lassign [dict get $window a] a_start
        lassign [dict get $window release] pin start width
        list $pin [expr {$start + $ramp < $a_start && $a_start + $ramp < $start + $width}]
    }
} -result {{D 1} {D_N 1} {RESET_B 1}}

test schedule-1.3 {the pair runs every code twice, and each with the operand held} -body {
    set plain {}
    set held {}
    foreach window [stretch::pair_windows] {
        if {[dict get $window kind] eq "code"} {
            lappend [expr {[dict get $window held] ? "held" : "plain"}] [dict get $window p][dict get $window b]
        }
    }
    set counts [lmap code {00 01 10 11} {llength [lsearch -all $plain $code]}]
    list $counts [lsort $held] [dict get [lindex [stretch::pair_windows] 0] kind]
} -result {{2 2 2 2} {00 01 10 11} reset}

test schedule-1.4 {the runs start set, then clear, so that the leakage point follows the clear run} -body {
    stretch::runs
} -result {set_start 1 clear_start 0}

# Deck

proc deck_text {folder {stretch_cdl ""}} {
    set cdl [file join $folder srdr_stretch_1.cdl]
    if {$stretch_cdl eq ""} {
        file copy -force [file join $::root views cdl srdr_stretch_1.cdl] $cdl
    } else {
        set handle [open $cdl w]
        puts $handle $stretch_cdl
        close $handle
    }
    file copy -force [file join $::root views cdl srdr_xor2_1.cdl] $folder
    set deck [file join $folder deck.spice]
    stretch::write $::cell $cdl $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    return $text
}

test gen-1.1 {the deck names its generator, runs both start states and the leakage point, and writes what the measure reads} -body {
    set text [deck_text [scratch gen]]
    set written {}
    foreach {- name columns} [regexp -all -inline -line {^wrdata (\S+) (.*)$} $text] {
        lappend written $name $columns
    }
    list [string match "* generated by benches/stretch.tcl" [lindex [split $text \n] 0]] \
        [regexp -line {^\.ic v\(xdut\.xb\)=\{vdd \* \(1 - start_set\)\} v\(xdut\.xf\)=\{vdd \* start_set\}$} $text] \
        [regexp -line {^\.param main_stop = \{19 \* t_period\}$} $text] \
        [regexp -line {^alterparam start_set = 0$} $text] \
        [expr {$written eq [list set_start [join [stretch::columns]] clear_start [join [stretch::columns]] leak [join [stretch::leak_columns]]]}]
} -result {1 1 1 1 1}

test gen-1.2 {the stretchers, the pair and the xor follow the CDLs' port order, each supply on its own source} -body {
    set text [deck_text [scratch gen]]
    lmap pattern {
        {^xdut a d d_n reset_b vgnd vgnd vpwr vpwr x srdr_stretch_1$}
        {^xp p pair_x pair_x_n reset_pair vgnd vgnd vpwr_pair vpwr_pair stretched srdr_stretch_1$}
        {^xq p_n pair_x pair_x_n reset_pair vgnd vgnd vpwr_pair vpwr_pair stretched_n srdr_stretch_1$}
        {^xpair stretched stretched_n b b_n vgnd vgnd vpwr_pair vpwr_pair pair_x pair_x_n srdr_xor2_1$}
        {^vpwr vpwr 0 \{vdd\}$}
        {^vpwr_pair vpwr_pair 0 \{vdd\}$}
        {^cload_x x 0 \{c_load\}$}
        {^cload_pair_x_n pair_x_n 0 \{c_load\}$}
    } {regexp -line $pattern $text}
} -result {1 1 1 1 1 1 1 1}

test gen-1.3 {a stretcher drawn with its ports in another order is wired in that order} -body {
    set text [deck_text [scratch gen] ".subckt srdr_stretch_1 X VPWR VPB VNB VGND RESET_B D_N D A\n.ends"]
    regexp -line {^xdut x vpwr vpwr vgnd vgnd reset_b d_n d a srdr_stretch_1$} $text
} -result 1

test gen-1.4 {a port that the bench does not drive fails} -body {
    fails {deck_text [scratch gen] ".subckt srdr_stretch_1 A D D_N RESET_B SET VGND VNB VPB VPWR X\n.ends"} {*port SET that the bench does not drive*}
} -result 1

test gen-1.5 {a missing consumer CDL fails and names it} -body {
    set folder [scratch gen]
    file copy -force [file join $root views cdl srdr_stretch_1.cdl] $folder
    fails {stretch::write $cell [file join $folder srdr_stretch_1.cdl] [file join $folder deck.spice]} "*no CDL for srdr_xor2_1 at $folder/srdr_xor2_1.cdl*"
} -result 1

test gen-1.6 {the committed deck is the generator's} -body {
    set folder [scratch gen]
    set deck [file join $folder deck.spice]
    exec tclsh [file join $root benches stretch.tcl] $cell $deck
    set texts {}
    foreach path [list $deck [file join $root benches srdr_stretch_1_tb.spice]] {
        set handle [open $path]
        lappend texts [read $handle]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

test gen-1.7 {each window's input pulses lie inside it} -body {
    set outside {}
    foreach pin [stretch::inputs] {
        foreach {t v} [lrange [input_points $pin] 2 end] {
            set index [expr {int(floor($t / $period))}]
            set resting [expr {$v == ([stretch::active_low $pin] ? $vdd : 0)}]
            if {$index >= [stretch::window_count] || ($t - $index * $period < 1e-12 && !$resting)} {
                lappend outside $pin $t
            }
        }
    }
    set outside
} -result {}

# Figures

test figures-1.1 {an ideal stretcher gives every figure its known value} -body {
    set figures [figures_of ideal $plan]
    dict map {name value} $figures {format %.4g $value}
} -result {evals 24 wrong 0 hold_pct 100 release_ps 130 idle_pct 0 rest_pct 0 extra 0 pair_wrong 0 pair_extra 0 energy_fj 35.64 energy_hand_fj 60.52 energy_hand_ratio 0.5889 leak_pw 1.8e+05 release_d_ps 130 release_d_n_ps 130 release_reset_b_ps 130}

# The hand netlist: ten switched nets of 1 fF each, 0.5 fF between xb and
# xf counted on both, the nfet's gate on xb (8.32 fF/um2 over 1 x 0.5 um2
# and 0.245 fF/um of overlap on each side, 4.65 fF) and its drain on X
# through the resistor (0.5 um2 of junction at 1.35 fF/um2, 3 um of
# perimeter at 0.0367 fF/um and 0.245 fF of overlap, 1.0301 fF), and the
# 2 fF load: 18.6801 fF, or 60.5235 fJ at 1.8 V. arm is left out. The
# supply gives 100 uA for 200 ps, 36 fJ, less 100 nA over 2 ns, 0.36 fJ.
test figures-1.2 {the hand sum and the energy are those worked out by hand} -body {
    set figures [figures_of ideal $plan]
    list [format %.4f [dict get $figures energy_hand_fj]] [format %.3f [dict get $figures energy_fj]] \
        [format %.5f [dict get $figures energy_hand_ratio]]
} -result {60.5235 35.640 0.58886}

test figures-1.3 {X drooping to 89.5% of vdd before its release fails hold, 90.5% meets it} -body {
    set found {}
    foreach level {0.895 0.905} {
        set changed $plan
        set index [lindex $sets 3]
        lassign [lindex [pulses_of $changed dut $index x] 0] rise width
        with changed dut $index droops [list [list x [expr {$rise + $width / 2}] [expr {$level * $vdd}]]]
        set value [dict get [figures_of hold $changed] hold_pct]
        lappend found [format %.2f $value] [expr {$value < [limit srdr_stretch_1_hold_pct min]}]
    }
    set found
} -result {89.50 1 90.50 0}

test figures-1.4 {a droop after the release does not count towards hold} -body {
    set changed $plan
    set index [lindex $sets 0]
    lassign [lindex [pulses_of $changed dut $index x] 0] rise width
    with changed dut $index droops [list [list x [expr {$rise + $width - 20e-12}] [expr {0.6 * $vdd}]]]
    format %.2f [dict get [figures_of hold $changed] hold_pct]
} -result 100.00

test figures-1.5 {a release of 301 ps fails and one of 299 ps meets the limit} -body {
    set found {}
    foreach delay {301e-12 299e-12} {
        set changed $plan
        set index [lindex $sets 1]
        lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak rest
        set_pulses changed dut $index x [list [list $rise [expr {$width - 130e-12 + $delay}] $peak $rest]]
        set value [dict get [figures_of release $changed] release_ps]
        lappend found [format %.1f $value] [expr {$value > [limit srdr_stretch_1_release_ps max]}]
    }
    set found
} -result {301.0 1 299.0 0}

test figures-1.6 {X resting at 10.5% of vdd at a window's end fails rest, 9.5% meets it, on xdut and on a pair stretcher} -body {
    set found {}
    foreach part {dut pair} index {6 3} net {x stretched} {
        foreach level {0.105 0.095} {
            set changed $plan
            lassign [lindex [pulses_of $changed $part $index $net] 0] rise width peak
            set_pulses changed $part $index $net [list [list $rise $width $peak [expr {$level * $vdd}]]]
            set value [dict get [figures_of rest $changed] rest_pct]
            lappend found [format %.2f $value] [expr {$value > [limit srdr_stretch_1_rest_pct max]}]
        }
    }
    set found
} -result {10.50 1 9.50 0 10.50 1 9.50 0}

test figures-1.7 {X at 10.5% of vdd in an idle window fails idle, 9.5% meets it, and a blocked window is not idle} -body {
    set found {}
    foreach level {0.105 0.095} {
        set changed $plan
        set index [lindex $idles 1]
        set from [dict get [lindex [dict get $changed dut] $index] from]
        set_pulses changed dut $index x [list [list [expr {$from + 500e-12}] 100e-12 [expr {$level * $vdd}] 0]]
        set value [dict get [figures_of idle $changed] idle_pct]
        lappend found [format %.2f $value] [expr {$value > [limit srdr_stretch_1_idle_pct max]}]
    }
    set changed $plan
    set index [lindex [windows_of blocked] 0]
    set from [dict get [lindex [dict get $changed dut] $index] from]
    set_pulses changed dut $index x [list [list [expr {$from + 500e-12}] 100e-12 [expr {0.3 * $vdd}] 0]]
    lappend found [format %.2f [dict get [figures_of idle $changed] idle_pct]]
} -result {10.50 1 9.50 0 0.00}

test figures-1.8 {X before RESET_B rises counts towards nothing, and X high after it is idle and wrong} -body {
    set changed $plan
    set_pulses changed dut 0 x [list [list 300e-12 400e-12 $vdd 0]]
    set before [figures_of reset $changed $plan]
    set changed $plan
    set_pulses changed dut 0 x [list [list 1.2e-9 400e-12 $vdd 0]]
    set after [figures_of reset $plan $changed]
    list [dict get $before wrong] [format %.1f [dict get $before idle_pct]] [dict get $before extra] \
        [dict get $after wrong] [format %.1f [dict get $after idle_pct]] [dict get $after extra]
} -result {0 0.0 1 1 100.0 1}

test figures-1.9 {X setting again after a release while A is held counts one extra and is wrong} -body {
    set changed $plan
    set index [lindex $sets 3]
    lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak
    set_pulses changed dut $index x [list [list $rise $width $peak 0] [list [expr {$rise + $width + 200e-12}] 300e-12 $peak 0]]
    set figures [figures_of extra $changed $plan]
    list [dict get $figures extra] [expr {[dict get $figures extra] > [limit srdr_stretch_1_extra max]}] [dict get $figures wrong]
} -result {1 1 1}

test figures-1.10 {X setting in a blocked window counts one extra and is wrong} -body {
    set changed $plan
    set index [lindex [windows_of blocked] 2]
    set from [dict get [lindex [dict get $changed dut] $index] from]
    set_pulses changed dut $index x [list [list [expr {$from + 500e-12}] 300e-12 $vdd 0]]
    set figures [figures_of blocked $changed $plan]
    list [dict get $figures extra] [dict get $figures wrong] [format %.0f [dict get $figures idle_pct]]
} -result {1 1 0}

test figures-1.11 {hold, release, idle and rest keep the worst, whichever window or run has it} -body {
    set found {}
    foreach order {{0 1} {1 0}} {
        set plans {}
        foreach which $order {
            set changed $plan
            set index [lindex $sets [expr {$which ? 1 : 6}]]
            lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak
            set droop [lindex {0.92 0.95} $which]
            set delay [lindex {250e-12 150e-12} $which]
            set rest [lindex {0.08 0.03} $which]
            set_pulses changed dut $index x [list [list $rise [expr {$width - 130e-12 + $delay}] $peak 0]]
            with changed dut $index droops [list [list x [expr {$rise + 100e-12}] [expr {$droop * $vdd}]]]
            set index [lindex $sets [expr {$which ? 0 : 4}]]
            lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak
            set_pulses changed dut $index x [list [list $rise $width $peak [expr {$rest * $vdd}]]]
            set idle [lindex $idles [expr {$which ? 0 : 2}]]
            set from [dict get [lindex [dict get $changed dut] $idle] from]
            set_pulses changed dut $idle x [list [list [expr {$from + 500e-12}] 100e-12 [expr {[lindex {0.07 0.04} $which] * $vdd}] 0]]
            lappend plans $changed
        }
        set figures [figures_of worst {*}$plans]
        lappend found [lmap name {hold_pct release_ps idle_pct rest_pct} {format %.2f [dict get $figures $name]}]
    }
    set found
} -result {{92.00 250.00 7.00 8.00} {92.00 250.00 7.00 8.00}}

test figures-1.12 {each release pin keeps its own worst, and release_ps the worst of them} -body {
    set found {}
    foreach delays {{250e-12 200e-12} {200e-12 250e-12}} {
        set changed $plan
        foreach slot {6 7} delay $delays {
            set index [lindex $sets $slot]
            lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak
            set_pulses changed dut $index x [list [list $rise [expr {$width - 130e-12 + $delay}] $peak 0]]
        }
        set figures [figures_of pins $changed]
        lappend found [lmap name {release_ps release_d_ps release_d_n_ps release_reset_b_ps} {format %.1f [dict get $figures $name]}]
    }
    set found
} -result {{250.0 250.0 200.0 130.0} {250.0 200.0 250.0 130.0}}

test figures-1.14 {a slow clear by RESET_B shows in its own figure and not in release_ps} -body {
    set changed $plan
    set index [lindex $sets 2]
    lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak
    set_pulses changed dut $index x [list [list $rise [expr {$width - 130e-12 + 400e-12}] $peak 0]]
    set figures [figures_of reset $changed]
    lmap name {release_ps release_reset_b_ps} {format %.1f [dict get $figures $name]}
} -result {130.0 400.0}

test figures-1.13 {X that never rises gives failing hold and release numbers and two wrong events} -body {
    set changed $plan
    set index [lindex $sets 0]
    set_pulses changed dut $index x {}
    set figures [figures_of never $changed $plan]
    list [format %.1f [dict get $figures hold_pct]] [expr {[dict get $figures release_ps] > [limit srdr_stretch_1_release_ps max]}] \
        [dict get $figures wrong]
} -result {0.0 1 1}

test figures-1.14 {X that never falls gives a failing release and rest, and a wrong event in its window and the next} -body {
    set changed $plan
    set index [lindex $sets end]
    lassign [lindex [pulses_of $changed dut $index x] 0] rise
    set_pulses changed dut $index x [list [list $rise "" $vdd 0]]
    set figures [figures_of stuck $changed $plan]
    list [expr {[dict get $figures release_ps] > [limit srdr_stretch_1_release_ps max]}] \
        [format %.0f [dict get $figures rest_pct]] [format %.0f [dict get $figures idle_pct]] [dict get $figures wrong]
} -result {1 100 100 2}

test figures-1.15 {X reaching only 85% of vdd gives that peak as its hold} -body {
    set changed $plan
    set index [lindex $sets 4]
    lassign [lindex [pulses_of $changed dut $index x] 0] rise width
    set_pulses changed dut $index x [list [list $rise $width [expr {0.85 * $vdd}] 0]]
    format %.2f [dict get [figures_of low $changed] hold_pct]
} -result 85.00

test figures-1.16 {X falling before its release is wrong and gives a failing release} -body {
    set changed $plan
    set index [lindex $sets 0]
    lassign [lindex [pulses_of $changed dut $index x] 0] rise width peak
    set_pulses changed dut $index x [list [list $rise 200e-12 $peak 0]]
    set figures [figures_of early $changed $plan]
    list [dict get $figures wrong] [format %.1f [dict get $figures hold_pct]] \
        [expr {[dict get $figures release_ps] > [limit srdr_stretch_1_release_ps max]}]
} -result {1 0.0 1}

# The pair

test pair-1.1 {the wrong rail, both rails and neither rail are each wrong, and both rails one extra} -body {
    set found {}
    set index 3
    set pulses [pulses_of $plan pair $index pair_x]
    foreach case {other both neither} {
        set changed $plan
        switch -- $case {
            other { set_pulses changed pair $index pair_x {}; set_pulses changed pair $index pair_x_n $pulses }
            both { set_pulses changed pair $index pair_x_n $pulses }
            neither { set_pulses changed pair $index pair_x {} }
        }
        set figures [figures_of pair $changed $plan]
        lappend found [dict get $figures pair_wrong] [dict get $figures pair_extra]
    }
    set found
} -result {1 0 1 1 1 0}

test pair-1.2 {a second pulse of the xor while the operand is held is one extra, and so is a pulse in the reset window} -body {
    set index [lindex [held_windows] 0]
    set changed $plan
    set rail [expr {[llength [pulses_of $changed pair $index pair_x]] ? "pair_x" : "pair_x_n"}]
    lassign [lindex [pulses_of $changed pair $index $rail] 0] fire width peak
    set_pulses changed pair $index $rail [list [list $fire $width $peak 0] [list [expr {$fire + 500e-12}] $width $peak 0]]
    set held [figures_of pair $changed $plan]
    set changed $plan
    set_pulses changed pair 0 pair_x [list [list 300e-12 200e-12 $vdd 0]]
    set reset [figures_of pair $plan $changed]
    list [dict get $held pair_extra] [dict get $held pair_wrong] [dict get $reset pair_extra] [dict get $reset pair_wrong]
} -result {1 0 1 0}

test pair-1.3 {a pair stretcher that sets again while its operand is held counts one extra, and the other one setting too} -body {
    set index [lindex [held_windows] 0]
    set changed $plan
    lassign [lindex [pulses_of $changed pair $index stretched] 0] rise width peak
    set_pulses changed pair $index stretched [list [list $rise $width $peak 0] [list [expr {$rise + $width + 200e-12}] 200e-12 $peak 0]]
    set_pulses changed pair $index stretched_n [list [list $rise 200e-12 $peak 0]]
    dict get [figures_of pair $changed $plan] extra
} -result 2

# Files

test files-1.1 {a missing run file fails and names it} -body {
    set folder [folder_of files $plan]
    file delete [file join $folder clear_start]
    fails {stretch::figures $cell $folder $params $hand_netlist} "*$folder/clear_start: the file is missing"
} -result 1

test files-1.2 {a garbled number fails and names its line} -body {
    set folder [folder_of files $plan]
    set path [file join $folder set_start]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lset lines 5 [string map {e-01 e-O1 e+00 e+O0} [lindex $lines 5]]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    fails {stretch::figures $cell $folder $params $hand_netlist} "*set_start: line 6: '*' is no number"
} -result 1

test files-1.3 {a run cut short fails} -body {
    set folder [folder_of files $plan]
    set path [file join $folder clear_start]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 end-40] \n]
    close $handle
    fails {stretch::figures $cell $folder $params $hand_netlist} "*clear_start: the run ends at * s, short of * s"
} -result 1

test files-1.4 {a missing or garbled leakage point fails} -body {
    set folder [folder_of files $plan]
    set handle [open [file join $folder leak] w]
    puts $handle " vpwr  vpwr#branch  v(x)\n 1.8e+00 -1e-7l 1e-9"
    close $handle
    set garbled [fails {stretch::figures $cell $folder $params $hand_netlist} "*'-1e-7l' is no number"]
    file delete [file join $folder leak]
    list $garbled [fails {stretch::figures $cell $folder $params $hand_netlist} "*leak: the file is missing"]
} -result {1 1}

test files-1.5 {a leakage point with X high fails rather than measure the set state} -body {
    set folder [folder_of files $plan]
    write_leak $folder 1.79
    fails {stretch::figures $cell $folder $params $hand_netlist} "*X at 1.79 V, so the leakage point is not the clear state"
} -result 1

test files-1.6 {a run that does not start in the state its .ic asks for fails} -body {
    set folder [scratch files]
    write_run $folder set_start $plan
    file rename [file join $folder set_start] [file join $folder clear_start]
    write_run $folder set_start $plan
    write_leak $folder
    set clear [fails {stretch::figures $cell $folder $params $hand_netlist} "*X starts at 1.8 V in clear_start, so the .ic did not put the latch clear"]
    write_run $folder clear_start $plan
    file rename -force [file join $folder clear_start] [file join $folder set_start]
    write_run $folder clear_start $plan
    list $clear [fails {stretch::figures $cell $folder $params $hand_netlist} "*X starts at 0 V in set_start, so the .ic did not put the latch set"]
} -result {1 1}

test files-1.7 {an input that misses its pulse in a window fails, since deck and schedule disagree} -body {
    set folder [folder_of files $plan]
    set path [file join $folder set_start]
    set data [pulse::read $path [stretch::columns] [expr {[stretch::window_count] * $period}]]
    dict set data v(d_n) [lmap value [dict get $data v(d_n)] {expr {0.0}}]
    fails {stretch::dut $data $params set_start} "*input D_N gives no edge in window 3 of set_start"
} -result 1

# The hand calculation

test hand-1.1 {a netlist without junction sizes fails, as the pulse bench's does} -body {
    fails {stretch::hand $cell [file join $root views cdl srdr_stretch_1.cdl] $params} {*has no ad and pd*}
} -result 1

test hand-1.2 {a netlist that lacks a switched net fails and names it} -body {
    set path [file join [scratch hand] renamed.spice]
    set handle [open $hand_netlist]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle [string map {"C7 b1 " "C7 n7 "} $text]
    close $handle
    fails {stretch::hand $cell $path $params} "*has no net b1 in srdr_stretch_1"
} -result 1

test hand-1.3 {every switched net is a net of the schematic} -body {
    set design [netlist::read [file join $root views cdl srdr_stretch_1.cdl] $cell]
    lmap net $stretch::switched {expr {$net in [dict get $design nets]}}
} -result {1 1 1 1 1 1 1 1 1 1}

# As signoff runs it

proc post {folder netlist {extra {}}} {
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=tt_025C_1v80]
    dict for {name value} $::params {
        lappend environment SIGNOFF_[string toupper $name]=$value
    }
    set status [catch {exec env {*}$environment {*}$extra tclsh [file join $::root benches stretch_measure.tcl] $::cell 2>@1} output]
    return [list $status $output]
}

test post-1.1 {the post prints a number for every figure that the specification names} -body {
    lassign [post [folder_of post $plan] $hand_netlist] status output
    set printed [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set printed $name $value
    }
    set handle [open [file join $root signoff skril.limits.toml]]
    set text [read $handle]
    close $handle
    set missing {}
    foreach {- name} [regexp -all -inline -line {^figure = "srdr_stretch_1_tb\.(\w+)"$} $text] {
        if {![dict exists $printed $name] || ![string is double -strict [dict get $printed $name]]} {
            lappend missing $name
        }
    }
    list $status $missing [llength [dict keys $printed]]
} -result {0 {} 16}

test post-1.2 {an empty folder exits 1 and names the file} -body {
    set folder [scratch empty]
    lassign [post $folder $hand_netlist] status output
    list $status [string match "*$folder/leak: the file is missing*" $output]
} -result {1 1}

test post-1.3 {without a corner parameter it exits 1 and names it} -body {
    set folder [folder_of post $plan]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$hand_netlist \
        tclsh [file join $root benches stretch_measure.tcl] $cell 2>@1} output]
    list $status [string match "*SIGNOFF_VDD is not set*" $output]
} -result {1 1}

file delete -force [file join [temporaryDirectory] stretch_tests]
cleanupTests
