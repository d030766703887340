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
    set count [deck::write srdr_and2_1 $corner [file join $cases srdr_and2_1_ports.spice] $deck]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    list [regexp -line {^xdut x_n x vpwr vpb vnb vgnd b_n b a_n a srdr_and2_1$} $text] \
        [expr {[regexp -all -line {^echo RESULT } $text] + [regexp -all -line {^  echo RESULT energy( \S+){5} unfired } $text]}] \
        [expr {$count + 1}]
} -result {1 550 550}

test deck-1.4 {a pulse is as wide as asked at half swing} -body {
    lassign [deck::pulse 1.8 0.1 0.0375 0.15] - - t0 - t1 - t2 - t3 -
    format %.4f [expr {($t2 + $t3) / 2 - ($t0 + $t1) / 2}]
} -result 0.1500

test deck-1.4b {a pulse narrower than its ramp fails, and an energy pulse keeps its ramp with no flat top} -body {
    list [fails {deck::pulse 1.8 0.1 0.25 0.15} {*cannot have a 0.25 ns ramp*}] [deck::energy_pulse 1.8 0.1 0.25 0.15]
} -result {1 {0 0 0.1 0 0.35 1.8 0.6 0}}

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
        [dict size [dict get $figures leakage]] [dict size [dict get $figures capacitance]] [dict size [dict get $figures pulses]]
} -result {tt_025C_1v80 300 100 1 16 132}

test results-1.2 {a missing file fails and names the file and the cell} -body {
    fails {results::read /nonexistent/results.txt srdr_and2_1 1.8} {results of srdr_and2_1 in /nonexistent/results.txt: the file is missing}
} -result 1

test results-1.3 {a garbled number in an otherwise whole line fails on the number check, naming the file, the cell and the line} -body {
    set path [edited garbled {5 {arc A X rise A_N=0/B=1/B_N=0 0.01 0.03 delay=3.4413E-10 t20=$&t20 t80=7.34839E-10}}]
    catch {results::read $path srdr_and2_1 1.8} message
    string equal $message "results of srdr_and2_1 in $path: line 6: '\$&t20' is no number"
} -result 1

test results-1.4 {a truncated file fails} -body {
    set path [edited truncated {550 drop}]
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
    set path [edited miscount {550 {end 548}}]
    fails {results::read $path srdr_and2_1 1.8} "*end line counts 548 results, the file holds 549*"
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

test results-3.1 {the pulse width is the narrowest from which every wider pulse fires} -body {
    set figures [dict create pulses [dict create {A X 40} 0.2 {A X 45} 1.62 {A X 50} 1.5 {A X 55} 1.7 {A X 60} 1.8]]
    results::pulse_width $figures A X 1.8
} -result 55

test results-3.2 {a peak just short of the threshold does not count, one on it does} -body {
    set figures [dict create pulses [dict create {A X 40} 0.1 {A X 45} 1.619 {A X 50} 1.62 {A X 55} 1.8]]
    results::pulse_width $figures A X 1.8
} -result 50

test results-3.3 {a scan in which nothing fires fails} -body {
    set figures [dict create pulses [dict create {A X 40} 0.1 {A X 45} 0.2]]
    fails {results::pulse_width $figures A X 1.8} {*even the widest pulse*}
} -result 1

test results-3.4 {a scan in which everything fires fails, since it does not find the limit} -body {
    set figures [dict create pulses [dict create {A X 40} 1.7 {A X 45} 1.8]]
    fails {results::pulse_width $figures A X 1.8} {*narrowest scanned pulse*}
} -result 1

test results-3.5 {the good file gives the narrowest firing pulse of each input} -body {
    set figures [results::read $good srdr_and2_1 1.8]
    lmap pair {{A X} {B X} {A_N X_N} {B_N X_N}} {results::pulse_width $figures {*}$pair 1.8}
} -result {55 65 60 60}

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
# with B held high and the specification's 2 fF loads, as in the scan.
test pulse-1.1 {the scanned pulse width of A fires in a separate deck and 5 ps less does not} -body {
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
    foreach {copy ps} [list 1 $width 2 [expr {$width - 5}]] {
        set rise [expr {100 + 37.5}]
        set fall [expr {100 + $ps}]
        puts $handle "va$copy a$copy 0 pwl(0 0 100p 0 ${rise}p 1.8 ${fall}p 1.8 [expr {$fall + 37.5}]p 0)"
        puts $handle "xdut$copy a$copy low high low low low vpwr vpwr x$copy xn$copy srdr_and2_1"
        puts $handle "cx$copy x$copy 0 2f"
        puts $handle "cxn$copy xn$copy 0 2f"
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
} -result {55 1 0}

# max_capacitance against a second simulation: two copies of the schematic
# netlist at tt fed the energy runs' pulse of the 10 ps slew on A_N and B,
# one loading X_N with the max_capacitance that the results give and one with
# the next load of the table. Only the first may complete its cycle.
test pulse-1.2 {X_N completes its cycle at its max_capacitance and not at the next load} -body {
    set figures [results::read $good srdr_and2_1 1.8]
    set loads [liberty::pulse_loads srdr_and2_1 $figures X_N]
    set next [lindex $cells::loads [llength $loads]]
    set folder [scratch capacitance]
    set deck [file join $folder capacitance.spice]
    set ramp [expr {[deck::ramp_of_slew 0.01] * 1e3}]
    set handle [open $deck w]
    puts $handle "* srdr_and2_1 max_capacitance check"
    puts $handle ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt"
    puts $handle ".include \"[file join $root views cdl srdr_and2_1.cdl]\""
    puts $handle ".temp 25"
    puts $handle "vpwr vpwr 0 1.8"
    puts $handle "vlow low 0 0"
    puts $handle "vpulse pulse 0 pwl(0 0 100p 0 [expr {100 + $ramp}]p 1.8 250p 1.8 [expr {250 + $ramp}]p 0)"
    foreach copy {1 2} load [list [lindex $loads end] $next] {
        puts $handle "xdut$copy low pulse pulse low low low vpwr vpwr x$copy xn$copy srdr_and2_1"
        puts $handle "cx$copy x$copy 0 0.5f"
        puts $handle "cxn$copy xn$copy 0 [expr {$load * 1e3}]f"
    }
    puts $handle ".tran 0.5p 3n"
    puts $handle ".meas tran low1 min v(xdut1.rstb)"
    puts $handle ".meas tran low2 min v(xdut2.rstb)"
    puts $handle ".end"
    close $handle
    set env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $deck 2>@1} output
    if {![regexp -line {^low1\s*=\s*(\S+)} $output -> low1] || ![regexp -line {^low2\s*=\s*(\S+)} $output -> low2]} {
        error "the capacitance deck gave no levels: $output"
    }
    list [lindex $loads end] $next [expr {$low1 < 0.9}] [expr {$low2 < 0.9}]
} -result {0.012 0.03 1 0}

# Energy against a hand calculation

# capcell's supply charges a 10 fF inner node before its reset net falls and
# a 5 fF back node and the 1 fF reset net after it, besides the load.
test energy-1.1 {the firing and self-reset energies of a known cell are C V2 of its nodes within 5%} -body {
    dict set cells::cells capcell {inputs {A} outputs {X} pairs {} functions {X {A}} arcs {{A X {1}}} reset rstb}
    set folder [scratch capcell]
    characterise capcell tt_025C_1v80 [file join $cases capcell.spice] $folder
    set figures [results::read [file join $folder results.txt] capcell 1.8]
    set run [results::energies $figures A X 0.025 0.002]
    set fire [expr {10e-15 * 1.8 * 1.8}]
    set reset [expr {6e-15 * 1.8 * 1.8}]
    list [expr {abs([dict get $run fire] / $fire - 1) < 0.05}] [expr {abs([dict get $run reset] / $reset - 1) < 0.05}]
} -result {1 1}

file delete -force [file join [temporaryDirectory] char_tests]
cleanupTests
