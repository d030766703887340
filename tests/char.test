# Characterisation: corners, cell expressions, the deck, the results reader and one energy against a hand calculation.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root char deck.tcl]
source [file join $root char corners.tcl]
source [file join $root char results.tcl]
source [file join $root char run.tcl]
source [file join $root char liberty.tcl]

set limits [file join $root signoff skril.limits.toml]
set good [file join $cases srdr_and2_1_tt_025C_1v80.results]

proc scratch {name} {
    set folder [file join [temporaryDirectory] char_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A results file made from the good one by a list of line edits.
proc edited {name edits} {
    set handle [open $::good]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach {index text} $edits {
        if {$text eq "drop"} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $text
        }
    }
    set path [file join [scratch $name] results.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string match $pattern $message]
}

# Corners

test corners-1.1 {both locked corners are read with their supply and temperature} -body {
    set corners [corners::read $limits]
    list [dict keys $corners] [dict get $corners ss_100C_1v60 vdd] [dict get $corners ss_100C_1v60 temp] \
        [dict get $corners tt_025C_1v80 process]
} -result {{tt_025C_1v80 ss_100C_1v60} 1.6 100 tt}

test corners-1.1b {the stimulus parameters of each corner are read as numbers} -body {
    set params [dict get [corners::get $limits ss_100C_1v60] params]
    list [dict get $params t_edge] [dict get $params c_load] [dict size $params]
} -result {30e-12 2e-15 9}

test corners-1.2 {a missing limits file fails and names it} -body {
    fails {corners::read /nonexistent/nokit.limits.toml} {*cannot read /nonexistent/nokit.limits.toml*}
} -result 1

test corners-1.3 {a corner without vdd fails} -body {
    fails {corners::read [file join $cases corner_without_vdd.toml]} {*has no vdd*}
} -result 1

test corners-1.3b {a line of a corner that we cannot read fails and names the line} -body {
    fails {corners::read [file join $cases corner_garbled_line.toml]} {*cannot read line 7 of *corner_garbled_line.toml: 'vdd = 1.8 V'}
} -result 1

test corners-1.3c {a parameter that is no number fails} -body {
    fails {corners::read [file join $cases corner_garbled_params.toml]} {*cannot read 't_edge = 30ps' in the params of line 8 of *}
} -result 1

test corners-1.4 {an unknown corner fails} -body {
    fails {corners::get $limits nokit_025C_1v80} {*no corner nokit_025C_1v80*}
} -result 1

# Expressions and side states

test cells-1.1 {expressions follow Liberty's operators} -body {
    set vector {A 1 A_N 0 B 0 B_N 1}
    list [cells::evaluate {A & B} $vector] [cells::evaluate {A_N | B_N} $vector] \
        [cells::evaluate {!(A & A_N) & !(B & B_N)} $vector]
} -result {0 1 1}

test cells-1.2 {a garbled expression fails} -body {
    fails {cells::evaluate {A + B} {A 1 B 1}} {*cannot read the expression*}
} -result 1

test cells-1.3 {an expression naming an unknown pin fails} -body {
    fails {cells::evaluate {A & C} {A 1 B 1}} {*names C*}
} -result 1

test cells-1.4 {nine legal states of srdr_and2_1} -body {
    llength [cells::legal_vectors srdr_and2_1]
} -result 9

test cells-1.5 {the true-rail arc has one side state, the complement arc two} -body {
    list [cells::side_states srdr_and2_1 {A X {B & !A_N & !B_N}}] \
        [lsort [cells::side_states srdr_and2_1 {A_N X_N {!A & !B_N}}]]
} -result {{{A_N 0 B 1 B_N 0}} {{A 0 B 0 B_N 0} {A 0 B 1 B_N 0}}}

test cells-1.6 {an arc whose when no legal state meets fails} -body {
    fails {cells::side_states srdr_and2_1 {A X {A_N & B}}} {*no legal side state*}
} -result 1

# Deck

test deck-1.1 {a missing netlist fails and names the cell and the file} -body {
    set corner [corners::get $limits tt_025C_1v80]
    fails {deck::write srdr_and2_1 $corner /nonexistent/srdr_and2_1.spice [file join [scratch deck] deck.spice]} \
        {*srdr_and2_1*/nonexistent/srdr_and2_1.spice*}
} -result 1

test deck-1.2 {a netlist without the cell fails} -body {
    set corner [corners::get $limits tt_025C_1v80]
    fails {deck::write srdr_and2_1 $corner [file join $cases capcell.spice] [file join [scratch deck] deck.spice]} \
        {*has no subcircuit srdr_and2_1*}
} -result 1

test deck-1.3 {the instance follows the netlist's port order and every run echoes a result, an energy run on either branch} -body {
    set corner [corners::get $limits tt_025C_1v80]
    set deck [file join [scratch deck] deck.spice]
    set count [deck::write srdr_and2_1 $corner [file join $cases srdr_and2_1_ports.spice] $deck "" {X 0.005 X_N 0.002} {A 85 A_N 95 B 95 B_N 95}]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    list [regexp -line {^xdut x_n x vpwr vpb vnb vgnd b_n b a_n a srdr_and2_1$} $text] \
        [expr {[regexp -all -line {^echo RESULT } $text] + [regexp -all -line {^  echo RESULT energy( \S+){5} unfired } $text]
            + [regexp -all -line {^  echo RESULT loop( \S+){4} unfired } $text]}] \
        [expr {$count + 1}]
} -result {1 574 574}

test deck-1.3d {the loop runs need each input's min_pulse_width, and pulse it into the lightest load with its side inputs held} -body {
    set corner [corners::get $limits tt_025C_1v80]
    set deck [file join [scratch deck] deck.spice]
    set missing [fails {deck::write srdr_and2_1 $corner [file join $cases srdr_and2_1_ports.spice] $deck loop {X 0.005 X_N 0.002} {A 85 B 95 B_N 95}} \
        {*the loop runs of srdr_and2_1 need the min_pulse_width of A_N}]
    deck::write srdr_and2_1 $corner [file join $cases srdr_and2_1_ports.spice] $deck loop {X 0.005 X_N 0.002} {A 85 A_N 90 B 95 B_N 95}
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set first [lsearch -glob $lines {\* run loop A_N X_N * 90}]
    set pulses [lmap line [lrange $lines $first+1 $first+4] {lindex [regexp -inline {\[ (.*) \]} $line] 1}]
    list $missing [regexp -all -line {^alter cload_x = 5e-16\nalter cload_x_n = 5e-16$} $text] $pulses
} -result {1 4 {{0 0 1e-07 0} {0 0 1e-10 0 1.375e-10 1.8 1.9e-10 1.8 2.275e-10 0} {0 0 1e-07 0} {0 0 1e-07 0}}}

# A at 0.1 ns is a 166.7 ps ramp and B_N at the edge one of 37.5 ps. A
# 350 ps slew is a 583.3 ps ramp, wider than a 200 ps pulse, so that pulse
# rises and falls with no flat top and crosses half swing at 0.5 ns.
test deck-1.3e {a transition run pulses its inputs at their own slews with a flat top, all crossing half swing together} -body {
    set corner [corners::get $limits tt_025C_1v80]
    set run [deck::transition_run srdr_and2_1 $corner {1 0} {A 0.1 B_N 0.0225} 200 {X 0.015 X_N 0.015}]
    set found [list [lindex $run 0]]
    foreach line [lrange $run 1 4] {
        set points [lindex [regexp -inline {\[ (.*) \]} $line] 1]
        if {[llength $points] <= 4} {
            continue
        }
        set times [lmap {t v} $points {expr {$t * 1e9}}]
        set rise [expr {([lindex $times 1] + [lindex $times 2]) / 2}]
        set fall [expr {([lindex $times 3] + [lindex $times 4]) / 2}]
        lappend found [format %.4f $rise] [format %.4f [expr {$fall - $rise}]] [lindex $points 5]
    }
    set wide [deck::output_pulse 1.8 0.5 0.35 0.2]
    lappend found [llength $wide] [lindex $wide 5] [format %.4f [expr {([lindex $wide 2] + [lindex $wide 4]) / 2}]] \
        [format %.4f [expr {[lindex $wide 6] - [lindex $wide 2]}]]
    list {*}$found \
        [fails {deck::transition_run srdr_and2_1 $corner {1 0} {A 0.1} 200 {X 0.015 X_N 0.015}} {*gives no slew for B_N}]
} -result {{* run transition A=1/A_N=0/B=0/B_N=1 A=0.1/B_N=0.0225 200} 0.1833 0.2000 1.8 0.1833 0.2000 1.8 8 1.8 0.5000 1.1667 1}

test deck-1.3b {the runs at max_capacitance need a load for every output} -body {
    set corner [corners::get $limits tt_025C_1v80]
    fails {deck::write srdr_and2_1 $corner [file join $cases srdr_and2_1_ports.spice] [file join [scratch deck] deck.spice] pulse {X 0.005}} \
        {*the pulse runs of srdr_and2_1 need the max_capacitance of X_N}
} -result 1

test deck-1.3c {drive runs load both outputs alike at every table load, and the later runs carry the loads given} -body {
    set corner [corners::get $limits ss_100C_1v60]
    set deck [file join [scratch deck] deck.spice]
    deck::write srdr_and2_1 $corner [file join $cases srdr_and2_1_ports.spice] $deck {drive pulse} {X 0.005 X_N 0.002}
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set drive [regexp -all -line {^alter cload_x = (\S+)\nalter cload_x_n = \1\ntran 2e-12 2e-09$} $text]
    set limited [regexp -all -line {^alter cload_x = 5e-15\nalter cload_x_n = 2e-15\ntran 2e-12 } $text]
    list $drive $limited
} -result {20 132}

test deck-1.4 {a pulse is as wide as asked at half swing} -body {
    lassign [deck::pulse 1.8 0.1 0.0375 0.15] - - t0 - t1 - t2 - t3 -
    format %.4f [expr {($t2 + $t3) / 2 - ($t0 + $t1) / 2}]
} -result 0.1500

test deck-1.4b {a pulse narrower than its ramp fails, and an energy pulse keeps its ramp with no flat top} -body {
    list [fails {deck::pulse 1.8 0.1 0.25 0.15} {*cannot have a 0.25 ns ramp*}] [deck::energy_pulse 1.8 0.1 0.25 0.15]
} -result {1 {0 0 0.1 0 0.35 1.8 0.6 0}}

# A 250 ps ramp reaches 1.44 V, 80% of 1.8 V, in 200 ps, and falls at the
# same slope, so its width at 0.9 V is 150 ps.
test deck-1.4c {a pulse narrower than its ramp keeps the ramp's slope and the width at half swing} -body {
    lassign [deck::narrow_pulse 1.8 0.1 0.25 0.15] - - t0 - t1 level t2 -
    set rise [expr {$t0 + ($t1 - $t0) * 0.9 / $level}]
    set fall [expr {$t1 + ($t2 - $t1) * (1 - 0.9 / $level)}]
    list [format %.4f $level] [format %.4f [expr {$fall - $rise}]] [format %.4f [expr {$level / ($t1 - $t0)}]] \
        [expr {[deck::narrow_pulse 1.8 0.1 0.0375 0.15] eq [deck::pulse 1.8 0.1 0.0375 0.15]}]
} -result {1.4400 0.1500 7.2000 1}

# DR14: every energy stimulus of the table reaches vdd, rises before it
# falls, and is the specification's width at half swing where its ramp allows.
test deck-1.6 {every energy pulse reaches vdd and is 150 ps wide at half swing, or its ramp wide where that is more} -body {
    set bad {}
    set runs 0
    foreach corner_name {tt_025C_1v80 ss_100C_1v60} {
        set corner [corners::get $limits $corner_name]
        set vdd [dict get $corner vdd]
        set deck [file join [scratch stimulus] deck.spice]
        deck::write srdr_and2_1 $corner [file join $root views cdl srdr_and2_1.cdl] $deck energy
        set handle [open $deck]
        set text [read $handle]
        close $handle
        set slew ""
        foreach line [split $text \n] {
            if {[regexp {^\* run energy \S+ \S+ \S+ (\S+) } $line -> slew]} {
                incr runs
                continue
            }
            if {![regexp {^alter @v(\S+)\[pwl\] = \[ (.*) \]$} $line -> pin points] || [llength $points] <= 4} {
                continue
            }
            set times [lmap {t v} $points {set t}]
            set levels [lmap {t v} $points {set v}]
            set half [lmap {t v} $points {if {$v != $vdd} continue; set t}]
            set rise [expr {[lindex $half 0] - [deck::ramp_of_slew $slew] * 1e-9 / 2}]
            set fall [expr {[lindex $half end] + [deck::ramp_of_slew $slew] * 1e-9 / 2}]
            set width [expr {($fall - $rise) * 1e12}]
            set wanted [expr {max(150.0, [deck::ramp_of_slew $slew] * 1e3)}]
            if {[tcl::mathfunc::max {*}$levels] != $vdd || [lsort -real $times] ne $times || [lindex $levels end] != 0
                    || abs($width - $wanted) > 1} {
                lappend bad "$corner_name $pin $slew: $points"
            }
        }
    }
    list $runs $bad
} -result {200 {}}

test deck-1.5 {a netlist that ngspice cannot run fails the characterisation and names the cell} -body {
    fails {characterise srdr_and2_1 tt_025C_1v80 [file join $cases srdr_and2_1_broken.spice] [scratch broken]} \
        {*on srdr_and2_1 at tt_025C_1v80*}
} -result 1

# Results reader

test results-1.1 {the good file reads whole} -body {
    set figures [results::read $good srdr_and2_1 1.8]
    list [dict get $figures corner] [dict size [dict get $figures arcs]] [dict size [dict get $figures energies]] \
        [dict size [dict get $figures leakage]] [dict size [dict get $figures capacitance]] [dict size [dict get $figures pulses]] \
        [dict size [dict get $figures drives]] [dict size [dict get $figures loops]]
} -result {tt_025C_1v80 300 100 1 16 132 20 4}

test results-1.2 {a missing file fails and names the file and the cell} -body {
    fails {results::read /nonexistent/results.txt srdr_and2_1 1.8} {results of srdr_and2_1 in /nonexistent/results.txt: the file is missing}
} -result 1

test results-1.3 {a garbled number in an otherwise whole line fails on the number check, naming the file, the cell and the line} -body {
    set path [edited garbled {5 {arc A X rise A_N=0/B=1/B_N=0 0.01 0.03 delay=3.4413E-10 t20=$&t20 t80=7.34839E-10}}]
    catch {results::read $path srdr_and2_1 1.8} message
    string equal $message "results of srdr_and2_1 in $path: line 6: '\$&t20' is no number"
} -result 1

test results-1.4 {a truncated file fails} -body {
    set path [edited truncated {574 drop}]
    fails {results::read $path srdr_and2_1 1.8} "*$path: the file is truncated*"
} -result 1

test results-1.5 {a file cut inside the last number of a line fails on the number check} -body {
    set path [edited cut {100 {arc B X fall A=1/A_N=0/B_N=0 0.35 0.03 delay=1.75612E-10 t20=1.28112E-09 t80=1.0451E-}}]
    catch {results::read $path srdr_and2_1 1.8} message
    string equal $message "results of srdr_and2_1 in $path: line 101: '1.0451E-' is no number"
} -result 1

test results-1.5b {a file cut before the end of a line's words fails on the word count} -body {
    set path [edited short {100 {arc B X fall A=1/A_N=0/B_N=0 0.35 0.03 delay=1.75612E-10 t20=}}]
    catch {results::read $path srdr_and2_1 1.8} message
    string equal $message "results of srdr_and2_1 in $path: line 101: an arc line has 10 words"
} -result 1

test results-1.6 {an end line that miscounts fails} -body {
    set path [edited miscount {574 {end 572}}]
    fails {results::read $path srdr_and2_1 1.8} "*end line counts 572 results, the file holds 573*"
} -result 1

test results-1.7 {a file of another cell fails} -body {
    fails {results::read $good srdr_xor2_1 1.8} "*does not name the cell*"
} -result 1

test results-1.8 {an output edge that ngspice never measured fails rather than giving a zero} -body {
    set path [edited stuck {1 {arc A X rise A_N=0/B=1/B_N=0 0.01 0.0005 delay= t20=1.77155E-10 t80=}}]
    fails {results::read $path srdr_and2_1 1.8} "*line 2: '' is no number*"
} -result 1

# One pulse-mode run: 1.8 V times 20 fC before the reset net falls at 0.3 ns
# and 15 fC after it, each less 1 uA of standing current over its part of the
# 1 ns window (0.25 and 0.75 fC), and less what the 2 fF load took while the
# output rose by 1.5 V and then 0.3 V (5.4 and 1.08 fJ).
set energy_line {energy A X A_N=0/B=1/B_N=0 0.01 0.002 boundary=3E-10 q_fire=-2E-14 qb_fire=0 q_reset=-1.5E-14 qb_reset=0 v_start=0 v_boundary=1.5 ipwr=-1E-6 ipb=0 ipwr_early=-1E-6 ipb_early=0 v_peak=1.8 start=5E-11 end=1.05E-9}

test results-2.1 {a pulse-mode run splits where the reset net falls, less standing current and the load's charge in each phase} -body {
    set path [edited energy [list 302 $energy_line]]
    set figures [results::read $path srdr_and2_1 1.8]
    set run [results::energies $figures A X 0.01 0.002]
    list [dict get $run fired] [format %.3f [expr {[dict get $run fire] * 1e15}]] [format %.3f [expr {[dict get $run reset] * 1e15}]]
} -result {1 30.150 24.570}

# A current that still moves by 278 nA at 1.8 V over a 1 ns window misstates 0.5 fJ.
test results-2.3 {a supply current still moving at the end fails just past the limit and passes just short of it} -body {
    set verdicts {}
    foreach early {-1.283E-6 -1.272E-6} {
        set path [edited settle [list 302 [string map [list ipwr_early=-1E-6 ipwr_early=$early] $energy_line]]]
        lappend verdicts [catch {results::read $path srdr_and2_1 1.8} message] [string match "*line 303: the supply current has not settled*" $message]
    }
    set verdicts
} -result {1 1 0 0}

test results-2.4 {a run whose reset net falls outside its window fails} -body {
    set path [edited late [list 302 [string map {boundary=3E-10 boundary=2E-9} $energy_line]]]
    fails {results::read $path srdr_and2_1 1.8} "*line 303: the reset net does not fall inside the run*"
} -result 1

test results-2.5 {an unfired run reads with its peak, and one with a field missing fails on the word count} -body {
    set path [edited unfired {302 {energy A X A_N=0/B=1/B_N=0 0.01 0.002 unfired v_peak=0.41}}]
    set run [results::energies [results::read $path srdr_and2_1 1.8] A X 0.01 0.002]
    set path [edited short [list 302 [lrange $energy_line 0 end-1]]]
    list $run [fails {results::read $path srdr_and2_1 1.8} "*line 303: an energy line has 20 words*"]
} -result {{fired 0 peak 0.41} 1}

test results-2.2 {the slowest side state sets the arc, whichever comes first} -body {
    set lines {
        {arc A_N X_N rise A=0/B=0/B_N=0 0.01 0.0005 delay=9E-11 t20=1E-10 t80=2E-10}
        {arc A_N X_N rise A=0/B=1/B_N=0 0.01 0.0005 delay=8E-11 t20=1E-10 t80=3E-10}
    }
    set picked {}
    foreach order [list $lines [lreverse $lines]] {
        set path [file join [scratch order] results.txt]
        set handle [open $path w]
        puts $handle "# srdr_and2_1 tt_025C_1v80 test"
        puts $handle [join $order \n]
        puts $handle "end 2"
        close $handle
        set figures [results::read $path srdr_and2_1 1.8]
        set worst [results::arc $figures A_N X_N rise 0.01 0.0005]
        lappend picked [format %.0f [expr {[dict get $worst delay] * 1e12}]] [format %.0f [expr {[dict get $worst transition] * 1e12}]]
    }
    set picked
} -result {90 100 90 100}

# Pulse runs of A to X from a list of widths and peaks.
proc pulses {peaks} {
    set runs [dict create]
    foreach {width peak} $peaks {
        dict set runs [list A X $width] [dict create peak $peak loads {X 0.005 X_N 0.005}]
    }
    return [dict create pulses $runs]
}

test results-3.1 {the pulse width is the narrowest from which every wider pulse fires} -body {
    set figures [pulses {40 0.2 45 1.62 50 1.5 55 1.7 60 1.8}]
    results::pulse_width $figures A X 1.8
} -result 55

test results-3.2 {a peak just short of the threshold does not count, one on it does} -body {
    set figures [pulses {40 0.1 45 1.619 50 1.62 55 1.8}]
    results::pulse_width $figures A X 1.8
} -result 50

test results-3.3 {a scan in which nothing fires fails} -body {
    set figures [pulses {40 0.1 45 0.2}]
    fails {results::pulse_width $figures A X 1.8} {*even the widest pulse*}
} -result 1

test results-3.4 {a scan in which everything fires fails, since it does not find the limit} -body {
    set figures [pulses {40 1.7 45 1.8}]
    fails {results::pulse_width $figures A X 1.8} {*narrowest scanned pulse*}
} -result 1

test results-3.5 {the good file gives the narrowest firing pulse of each input} -body {
    set figures [results::read $good srdr_and2_1 1.8]
    lmap pair {{A X} {B X} {A_N X_N} {B_N X_N}} {results::pulse_width $figures {*}$pair 1.8}
} -result {150 190 50 50}

# Drive and transition runs

# A results file of srdr_and2_1 holding only the given lines.
proc results_file {name lines} {
    set path [file join [scratch $name] results.txt]
    set handle [open $path w]
    puts $handle "# srdr_and2_1 tt_025C_1v80 test"
    puts $handle [join $lines \n]
    puts $handle "end [llength $lines]"
    close $handle
    return $path
}

proc state {code} {
    lassign [split $code {}] a b
    return "A=$a/A_N=[expr {!$a}]/B=$b/B_N=[expr {!$b}]"
}

# Drive runs of every code at every table load, each firing its rail to
# full vdd and resting at 0, except where a change {code load peak end}
# sets the firing rail's peak and the other rail's level at the end.
proc drive_lines {changes} {
    set lines {}
    foreach code {00 01 10 11} {
        foreach load $cells::loads {
            set peak 1.8
            set end 0
            foreach change $changes {
                if {[lindex $change 0] eq $code && [lindex $change 1] == $load} {
                    lassign $change - - peak end
                }
            }
            if {$code eq "11"} {
                lappend lines "drive [state $code] $load peak_X=$peak end_X=0 peak_X_N=0.01 end_X_N=$end"
            } else {
                lappend lines "drive [state $code] $load peak_X=0.01 end_X=$end peak_X_N=$peak end_X_N=0"
            }
        }
    }
    return $lines
}

proc limit_of {changes output} {
    set figures [results::read [results_file drive [drive_lines $changes]] srdr_and2_1 1.8]
    return [results::max_capacitance $figures srdr_and2_1 $output 1.8]
}

test results-4.1 {drive runs read by code and point} -body {
    set figures [results::read [results_file runs [drive_lines {{01 0.005 1.5 0.02}}]] srdr_and2_1 1.8]
    list [dict size [dict get $figures drives]] [results::drive_run $figures srdr_and2_1 {0 1} 0.005]
} -result {20 {peaks {X 0.01 X_N 1.5} ends {X 0.02 X_N 0}}}

test results-4.2 {a drive line that lacks a field, drives no complete code or holds a garbled number fails} -body {
    set line "drive A=0/A_N=1/B=1/B_N=0 0.005 peak_X=0.01 end_X=0 peak_X_N=1.7 end_X_N=0"
    list [fails {results::read [results_file short [list [lrange $line 0 end-1]]] srdr_and2_1 1.8} {*line 2: a drive line has 7 words}] \
        [fails {results::read [results_file both [list [string map {A_N=1 A_N=0} $line]]] srdr_and2_1 1.8} {*line 2: the state is no complete code}] \
        [fails {results::read [results_file garbled [list [string map {peak_X_N=1.7 peak_X_N=1.7x} $line]]] srdr_and2_1 1.8} {*line 2: '1.7x' is no number}] \
        [fails {results::read [results_file wrong [list [lreplace $line 3 3 peak_Y=0.01]]] srdr_and2_1 1.8} {*line 2: no peak_X}]
} -result {1 1 1 1}

test results-4.3 {a peak of 89.9% at a load ends max_capacitance below it and 90.1% admits it} -body {
    list [limit_of {{01 0.015 1.6182 0}} X_N] [limit_of {{01 0.015 1.6218 0}} X_N] [limit_of {{01 0.015 1.6182 0}} X]
} -result {0.005 0.03 0.03}

test results-4.4 {the lightest failing load over every code sets max_capacitance, whichever code has it} -body {
    list [limit_of {{01 0.005 1.5 0} {10 0.015 1.5 0}} X_N] [limit_of {{01 0.015 1.5 0} {10 0.005 1.5 0}} X_N]
} -result {0.002 0.002}

test results-4.5 {the other rail at 10.5% of vdd at the end of the run fails the load and 9.5% passes} -body {
    list [limit_of {{11 0.015 1.8 0.189}} X] [limit_of {{11 0.015 1.8 0.171}} X]
} -result {0.005 0.03}

test results-4.6 {a failing lighter load ends max_capacitance even where a heavier passes, and a failing lightest load is an error} -body {
    list [limit_of {{00 0.002 1.0 0}} X_N] [fails {limit_of {{00 0.0005 1.0 0}} X_N} {*gives no full pulse on X_N even into 0.0005 pF}]
} -result {0.0005 1}

# Loop runs

# Loop lines of every arc, each output pulse rising at 0.3 ns and as wide as
# widths gives in ps, or unfired where the width is 0.
proc loop_lines {widths} {
    set lines {}
    foreach {related output side} {A X B=1/A_N=0/B_N=0 B X A=1/A_N=0/B_N=0 A_N X_N A=0/B_N=0/B=0 B_N X_N A_N=0/B=0/A=0} {
        set width [expr {[dict exists $widths $related] ? [dict get $widths $related] : 210}]
        if {$width == 0} {
            lappend lines "loop $related $output $side 90 unfired peak=0.2"
        } else {
            lappend lines "loop $related $output $side 90 peak=1.8 rise=3e-10 fall=[expr {3e-10 + $width * 1e-12}]"
        }
    }
    return $lines
}

proc loop_of {widths} {
    return [results::loop_width [results::read [results_file loop [loop_lines $widths]] srdr_and2_1 1.8] srdr_and2_1]
}

test results-5.1 {the loop width is the narrowest output pulse over the arcs, whichever arc has it} -body {
    lmap widths {{} {A 205.5} {B_N 205.5} {A 230 B 230 A_N 230 B_N 230}} {format %.1f [loop_of $widths]}
} -result {210.0 205.5 205.5 230.0}

test results-5.2 {an unfired loop run, a missing arc and a loop line short of a word fail} -body {
    set short [lreplace [loop_lines {}] 0 0 "loop A X B=1/A_N=0/B_N=0 90 peak=1.8 rise=3e-10"]
    list [fails {loop_of {B 0}} {*gives no pulse on X from B at its min_pulse_width*}] \
        [fails {results::loop_width [results::read [results_file loop [lrange [loop_lines {}] 1 end]] srdr_and2_1 1.8] srdr_and2_1} {*no loop run of srdr_and2_1 from A to X}] \
        [fails {results::read [results_file loop $short] srdr_and2_1 1.8} {*line 2: a loop line has 8 words}]
} -result {1 1 1}

# Transition runs and limits

# A transition line of a code with the given slews, at a 210 ps test pulse
# into 15 and 5 fF, whose firing rail peaks at peak.
proc transition_line {code slews peak} {
    set rails [expr {$code eq "11" ? "peak_X=$peak peak_X_N=0.01 end_X=0 end_X_N=0" : "peak_X=0.01 peak_X_N=$peak end_X=0 end_X_N=0"}]
    return "transition [state $code] [join [lmap {pin slew} $slews {string cat $pin = $slew}] /] 210 load_X=0.015 load_X_N=0.005 $rails"
}

# A transitions file of srdr_and2_1 in which A has the limit 0.2 ns, backed
# by its own runs and the runs of every code at every input's limit, the
# other inputs having 0.35 ns. changes replace lines by index.
proc limit_lines {changes} {
    set lines [list "test_pulse 210 srdr_and2_1"]
    lappend lines [transition_line 11 {A 0.2 B 0.0225} 1.8] [transition_line 10 {A 0.2 B_N 0.0225} 1.8] \
        [transition_line 11 {A 0.2 B 0.35} 1.8] [transition_line 10 {A 0.2 B_N 0.35} 1.8] \
        [transition_line 01 {A_N 0.35 B 0.35} 1.8] [transition_line 00 {A_N 0.35 B_N 0.35} 1.8] \
        "limit A 0.2" "limit A_N 0.35" "limit B 0.35" "limit B_N 0.35"
    foreach {index text} $changes {
        if {$text eq "drop"} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $text
        }
    }
    return $lines
}

proc limit_of_a {changes} {
    set figures [results::read [results_file limits [limit_lines $changes]] srdr_and2_1 1.8]
    return [results::max_transition $figures srdr_and2_1 A 1.8 0.0225]
}

test results-6.1 {a limit backed by passing runs alone and together is read, and a slower passing run alone backs it} -body {
    list [limit_of_a {}] [limit_of_a [list 1 [transition_line 11 {A 0.25 B 0.0225} 1.8]]]
} -result {0.2 0.2}

test results-6.2 {a backing run at 89.9% of vdd fails the limit and one at 90.1% holds it, alone and together} -body {
    list [fails {limit_of_a [list 2 [transition_line 10 {A 0.2 B_N 0.0225} 1.6182]]} {*0.2 ns of srdr_and2_1 pin A has no passing run of code 10 with the other inputs at the specification's edges}] \
        [limit_of_a [list 2 [transition_line 10 {A 0.2 B_N 0.0225} 1.6218]]] \
        [fails {limit_of_a [list 3 [transition_line 11 {A 0.2 B 0.35} 1.6182]]} {*no passing run of code 11 with every input at its own limit}] \
        [limit_of_a [list 3 [transition_line 11 {A 0.2 B 0.35} 1.6218]]]
} -result {1 0.2 1 0.2}

test results-6.3 {a run slower than the edge on a side input, a missing limit and a run at another test pulse do not back a limit} -body {
    list [fails {limit_of_a [list 1 [transition_line 11 {A 0.2 B 0.03} 1.8]]} {*has no passing run of code 11 with the other inputs*}] \
        [fails {limit_of_a {9 drop}} {*no max_transition of srdr_and2_1 pin B}] \
        [fails {limit_of_a [list 4 [string map {" 210 " " 200 "} [transition_line 10 {A 0.2 B_N 0.35} 1.8]]]} {*no passing run of code 10 with every input at its own limit}]
} -result {1 1 1}

test results-6.4 {a transitions file without its test pulse, with two, or with a garbled limit or slew fails} -body {
    list [fails {limit_of_a {0 drop}} {*name no test pulse}] \
        [fails {limit_of_a {1 {test_pulse 200 srdr_and2_1}}} {*one test_pulse line of 3 words}] \
        [fails {limit_of_a {7 {limit A 0.2x}}} {*'0.2x' is no number}] \
        [fails {limit_of_a {7 {limit Y 0.2}}} {*Y is no input}] \
        [fails {limit_of_a [list 1 [string map {A=0.2 A0.2} [transition_line 11 {A 0.2 B 0.0225} 1.8]]]} {*cannot read the slews*}]
} -result {1 1 1 1 1}

test results-4.9 {runs made at a load other than the max_capacitance fail, and the good file's pass} -body {
    set figures [results::read $good srdr_and2_1 1.8]
    set limits [dict create X [results::max_capacitance $figures srdr_and2_1 X 1.8] X_N [results::max_capacitance $figures srdr_and2_1 X_N 1.8]]
    list $limits [catch {results::check_loads $figures srdr_and2_1 $limits}] \
        [fails {results::check_loads $figures srdr_and2_1 {X 0.015 X_N 0.002}} {*loads X_N with 0.005 pF, not its max_capacitance 0.002 pF}]
} -result {{X 0.015 X_N 0.005} 0 1}

# Energy against the deck's timing constants

# The energy runs of the schematic netlist at tt, as the deck writes them and
# again with the lead time 0.3 ns longer. Every figure of both phases must
# move by less than 1 fJ, and every run must fire or not fire alike.
test energy-1.2 {moving the lead time by 0.3 ns moves no energy by 1 fJ or more} -body {
    set saved $deck::lead
    set runs {}
    foreach lead [list $saved [expr {$saved + 0.3}]] {
        set deck::lead $lead
        set folder [scratch lead_$lead]
        characterise srdr_and2_1 tt_025C_1v80 [file join $root views cdl srdr_and2_1.cdl] $folder energy
        lappend runs [dict get [results::read [file join $folder results.txt] srdr_and2_1 1.8] energies]
    }
    set deck::lead $saved
    lassign $runs first second
    set moved 0
    set differ {}
    dict for {key run} $first {
        set other [dict get $second $key]
        if {[dict get $run fired] != [dict get $other fired]} {
            lappend differ $key
        } elseif {[dict get $run fired]} {
            foreach phase {fire reset} {
                set moved [expr {max($moved, abs([dict get $run $phase] - [dict get $other $phase]))}]
            }
        }
    }
    list [dict size $first] $differ [expr {$moved < 1e-15}]
} -result {100 {} 1}

# Pulse width against a second simulation

# A plain deck of our own, apart from the characteriser: two copies of the
# schematic netlist at tt, one fed the scanned width of A and one 5 ps less,
# with B held high and each output at its max_capacitance, as in the scan.
test pulse-1.1 {the scanned pulse width of A fires into max_capacitance in a separate deck and 5 ps less does not} -body {
    set figures [results::read $good srdr_and2_1 1.8]
    set width [results::pulse_width $figures A X 1.8]
    set folder [scratch pulse]
    set deck [file join $folder pulse.spice]
    set handle [open $deck w]
    puts $handle "* srdr_and2_1 pulse width check"
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
    puts $handle ".include \"[file join $root views cdl srdr_and2_1.cdl]\""
    puts $handle ".temp 25"
    puts $handle "vpwr vpwr 0 1.8"
    puts $handle "vhigh high 0 1.8"
    puts $handle "vlow low 0 0"
    foreach copy {1 2} ps [list $width [expr {$width - 5}]] {
        set rise [expr {100 + 37.5}]
        set fall [expr {100 + $ps}]
        puts $handle "va$copy a$copy 0 pwl(0 0 100p 0 ${rise}p 1.8 ${fall}p 1.8 [expr {$fall + 37.5}]p 0)"
        puts $handle "xdut$copy a$copy low high low low low vpwr vpwr x$copy xn$copy srdr_and2_1"
        puts $handle "cx$copy x$copy 0 [expr {[results::max_capacitance $figures srdr_and2_1 X 1.8] * 1e3}]f"
        puts $handle "cxn$copy xn$copy 0 [expr {[results::max_capacitance $figures srdr_and2_1 X_N 1.8] * 1e3}]f"
    }
    puts $handle ".tran 1p 2n"
    puts $handle ".meas tran peak1 max v(x1)"
    puts $handle ".meas tran peak2 max v(x2)"
    puts $handle ".end"
    close $handle
    set env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $deck 2>@1} output
    if {![regexp -line {^peak1\s*=\s*(\S+)} $output -> peak1] || ![regexp -line {^peak2\s*=\s*(\S+)} $output -> peak2]} {
        error "the pulse deck gave no peaks: $output"
    }
    list $width [expr {$peak1 >= 1.62}] [expr {$peak2 >= 1.62}]
} -result {150 1 0}

# A plain deck of copies of the schematic netlist, apart from the
# characteriser. Each copy is {kind code output pulses loads}, with PWL
# points in ns of each pulsed input. Returns the verdicts of each kind: the
# firing rail full and both outputs at rest at the end of 2 ns.
proc plain_deck {folder process temp vdd copies} {
    set deck [file join $folder second.spice]
    set handle [open $deck w]
    puts $handle "* srdr_and2_1 limit check"
    puts $handle ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $process"
    puts $handle ".include \"[file join $::root views cdl srdr_and2_1.cdl]\""
    puts $handle ".temp $temp"
    puts $handle "vpwr vpwr 0 $vdd"
    puts $handle "vlow low 0 0"
    set index 0
    foreach copy $copies {
        lassign $copy kind code output pulses load
        incr index
        set pins {}
        foreach pin {A A_N B B_N} {
            if {[dict exists $pulses $pin]} {
                set pwl [join [lmap {t v} [dict get $pulses $pin] {string cat ${t}n " " $v}] " "]
                puts $handle "v[string tolower $pin]$index [string tolower $pin]$index 0 pwl($pwl)"
                lappend pins [string tolower $pin]$index
            } else {
                lappend pins low
            }
        }
        puts $handle "xdut$index [join $pins] low low vpwr vpwr x$index xn$index srdr_and2_1"
        puts $handle "cx$index x$index 0 [expr {[dict get $load X] * 1e3}]f"
        puts $handle "cxn$index xn$index 0 [expr {[dict get $load X_N] * 1e3}]f"
        set rail [expr {$output eq "X" ? "x$index" : "xn$index"}]
        set other [expr {$output eq "X" ? "xn$index" : "x$index"}]
        puts $handle ".meas tran peak$index max v($rail)"
        puts $handle ".meas tran end$index find v($rail) at=1.999n"
        puts $handle ".meas tran other$index find v($other) at=1.999n"
    }
    puts $handle ".tran 2p 2n"
    puts $handle ".end"
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $deck 2>@1} output
    set full [dict create]
    set index 0
    foreach copy $copies {
        incr index
        lassign $copy kind
        foreach name {peak end other} {
            if {![regexp -line "^$name$index\\s*=\\s*(\\S+)" $output -> $name]} {
                error "the limit deck gave no $name$index: $output"
            }
        }
        dict lappend full $kind [cells::full $peak [list $end $other] $vdd]
    }
    return $full
}

# max_capacitance against a second simulation at ss. The drive runs of the
# schematic netlist give each output's limit, and a plain deck of our own
# runs copies of the cell, every code at its output's max_capacitance and at
# the next table load, on the specification's pulse of 150 ps at half swing.
# Each copy at the limit must give a full pulse, and some copy one grid step
# past it must not.
test pulse-1.2 {at ss every code gives a full pulse at max_capacitance, and not one grid step past it} -body {
    set folder [scratch limits]
    characterise srdr_and2_1 ss_100C_1v60 [file join $root views cdl srdr_and2_1.cdl] $folder drive
    set figures [results::read [file join $folder results.txt] srdr_and2_1 1.6]
    set copies {}
    foreach code {{0 0} {0 1} {1 0} {1 1}} {
        set output [cells::expected srdr_and2_1 $code]
        set limit [results::max_capacitance $figures srdr_and2_1 $output 1.6]
        set next [lindex $cells::loads [lsearch -exact $cells::loads $limit]+1]
        foreach {kind load} [list limit $limit next $next] {
            if {$load eq ""} {
                error "max_capacitance of $output is the last table load, so nothing lies past it"
            }
            set pulses [dict create]
            foreach pin [cells::high [cells::vector srdr_and2_1 $code]] {
                dict set pulses $pin [deck::pulse 1.6 0.1 0.0375 0.15]
            }
            lappend copies [list load_$kind $code $output $pulses [dict create X $load X_N $load]]
        }
    }
    set full [plain_deck $folder ss 100 1.6 $copies]
    list [lsort -unique [dict get $full load_limit]] [expr {0 in [dict get $full load_next]}]
} -result {1 1}

# max_transition against a second simulation at tt. The transitions case
# gives each input's limit and the test pulse, and a plain deck runs every
# code with each of its inputs alone at its limit and the others at the
# specification's edges (22.5 ps from 20 to 80%), and with all at their
# limits, each pulse the test pulse's width at half swing or its ramp if
# longer, with a flat top at vdd, all crossing half swing at 0.4 ns. Each
# must give a full pulse. A limit below the table's heaviest slew must fail
# 5 ps past it, and a limit at that slew claims nothing past the table.
test pulse-1.3 {at tt every code gives a full pulse with its inputs at their max_transition, alone and together} -body {
    set folder [scratch transitions]
    set figures [results::read $good srdr_and2_1 1.8]
    set searched [results::read [file join $cases srdr_and2_1_tt_025C_1v80.transitions] srdr_and2_1 1.8]
    set width [expr {[dict get $searched test_pulse width] * 1e-3}]
    set loads [dict create]
    foreach output {X X_N} {
        dict set loads $output [results::max_capacitance $figures srdr_and2_1 $output 1.8]
    }
    set limits [dict get $searched limits]
    set copies {}
    foreach code {{0 0} {0 1} {1 0} {1 1}} {
        set output [cells::expected srdr_and2_1 $code]
        set pulsed [cells::high [cells::vector srdr_and2_1 $code]]
        set variants [list together [dict map {pin limit} $limits {if {$pin ni $pulsed} continue; set limit}]]
        foreach pin $pulsed {
            set slews [dict create]
            foreach other $pulsed {
                dict set slews $other [expr {$other eq $pin ? [dict get $limits $pin] : 0.0225}]
            }
            lappend variants alone $slews
            if {[dict get $limits $pin] < [lindex $cells::slews end]} {
                dict set slews $pin [expr {[dict get $limits $pin] + 0.005}]
                lappend variants past_$pin $slews
            }
        }
        foreach {kind slews} $variants {
            set pulses [dict create]
            dict for {pin slew} $slews {
                set ramp [expr {$slew / 0.6}]
                set wide [expr {max($width, $ramp)}]
                set rise [expr {0.4 - $ramp / 2}]
                dict set pulses $pin [list 0 0 $rise 0 [expr {$rise + $ramp}] 1.8 [expr {$rise + $wide}] 1.8 [expr {$rise + $wide + $ramp}] 0]
            }
            lappend copies [list $kind $code $output $pulses $loads]
        }
    }
    set full [plain_deck $folder tt 25 1.8 $copies]
    set past 1
    dict for {kind verdicts} $full {
        if {[string match past_* $kind] && !(0 in $verdicts)} {
            set past 0
        }
    }
    list [lsort -unique [concat [dict get $full together] [dict get $full alone]]] $past
} -result {1 1}

# Energy against a hand calculation

# capcell's supply charges a 10 fF inner node before its reset net falls and
# a 5 fF back node and the 1 fF reset net after it, besides the load.
test energy-1.1 {the firing and self-reset energies of a known cell are C V2 of its nodes within 5%} -body {
    dict set cells::cells capcell {inputs {A} outputs {X} pairs {} functions {X {A}} arcs {{A X {1}}} reset rstb}
    set folder [scratch capcell]
    characterise capcell tt_025C_1v80 [file join $cases capcell.spice] $folder energy
    set figures [results::read [file join $folder results.txt] capcell 1.8]
    set run [results::energies $figures A X 0.025 0.002]
    set fire [expr {10e-15 * 1.8 * 1.8}]
    set reset [expr {6e-15 * 1.8 * 1.8}]
    list [expr {abs([dict get $run fire] / $fire - 1) < 0.05}] [expr {abs([dict get $run reset] / $reset - 1) < 0.05}]
} -result {1 1}

file delete -force [file join [temporaryDirectory] char_tests]
cleanupTests
