# The stretcher's characteriser: its results reader, its search edges and margins, and one search against a second simulation.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

source [file join $root char stretch.tcl]
source [file join $root doc sizing stretch_probe.tcl]
set small [file join $tests_dir cases stretch_small.txt]

proc scratch {name} {
    set folder [file join [temporaryDirectory] stretch_char_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The small results file with one line replaced or dropped.
proc edited {name index text} {
    set handle [open $::small]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {$text eq "drop"} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $text
    }
    set path [file join [scratch $name] results.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test read-1.1 {the small file reads into its arcs, energy, charges, leakage and search} -body {
    set figures [stretch::read $small srdr_stretch_1 1.8]
    list [dict size [dict get $figures arcs]] \
        [format %.1f [expr {[dict get $figures energies {A 0.01 0.002}] * 1e15}]] \
        [lmap farads [dict get $figures capacitance A] {format %.2f [expr {$farads * 1e15}]}] \
        [format %.1f [expr {[dict get $figures leakage X=0] * 1e12}]] \
        [dict get $figures searches {pulse A rise} hi]
} -result {3 11.5 {2.00 1.78} 58.0 81.25}

test read-1.2 {a missing file fails} -body {
    stretch::read [file join [scratch missing] results.txt] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*the file is missing}

test read-1.3 {a garbled value fails and names its line} -body {
    stretch::read [edited garbled 1 {arc A X rise A=0 0.01 0.002 delay=fast t20=2.1E-09 t80=2.13E-09}] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*line 2: 'fast' is no number}

test read-1.4 {an unknown line fails} -body {
    stretch::read [edited unknown 4 {noise A 0.01}] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*line 5: cannot read 'noise A 0.01'}

test read-1.5 {a file cut short of its end line fails} -body {
    stretch::read [edited short 9 drop] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*no end line, so the file is cut short}

test read-1.6 {an end line with the wrong count fails} -body {
    stretch::read [edited count 9 {end 9}] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*does not count 8 result lines}

test read-1.7 {an operating point that holds X away from its state fails} -body {
    stretch::read [edited state 8 {leakage power0=5.8E-11 x0=0.9 power1=5.5E-11 x1=1.8}] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*meant to hold X=0 has X at 0.9 V}

test read-1.8 {a search line without a verdict fails} -body {
    stretch::read [edited verdict 7 {search pulse A rise lo=80 hi=81 lo_works=0 hi=1}] srdr_stretch_1 1.8
} -returnCodes error -match glob -result {*line 8*}

test energy-1.1 {the energy of a run is the supply charge less the standing current and the load's charge} -body {
    set values {q -10e-15 qb 0 v_start 0 v_end 1.8 ipwr -1e-6 ipb 0 ipwr_early -1e-6 ipb_early 0 start 1e-9 end 3e-9}
    # 1.8 V * (10 fC - 1 uA * 2 ns) - 2 fF * 1.8 V * 1.8 V
    format %.3f [expr {[stretch::energy case srdr_stretch_1 1 $values 2e-15 1.8] * 1e15}]
} -result 7.920

test energy-1.2 {a supply current still moving at the end of the run fails} -body {
    set values {q -10e-15 qb 0 v_start 0 v_end 1.8 ipwr -1e-6 ipb 0 ipwr_early -2e-6 ipb_early 0 start 1e-9 end 3e-9}
    stretch::energy case srdr_stretch_1 4 $values 2e-15 1.8
} -returnCodes error -match glob -result {*line 4: the supply current has not settled*}

test edge-1.1 {a bracketed search gives the least value seen to work} -body {
    stretch::edge srdr_stretch_1 {pulse A rise} {lo 80.5 hi 81.25 lo_works 0 hi_works 1}
} -result 81.25

test edge-1.2 {a search that works at its lower end fails} -body {
    stretch::edge srdr_stretch_1 {pulse A rise} {lo 0 hi 0.8 lo_works 1 hi_works 1}
} -returnCodes error -match glob -result {*did not bracket its edge*}

test edge-1.3 {a search that fails at its upper end fails} -body {
    stretch::edge srdr_stretch_1 {recovery D fall} {lo 999 hi 1000 lo_works 0 hi_works 0}
} -returnCodes error -match glob -result {*did not bracket its edge*}

test constraint-1.1 {a constraint is the edge plus 5%, at least 2 ps, rounded up to the step} -body {
    lmap found {100 10 80.47 -240 0} {stretch::constraint $found}
} -result {105.0 12.0 85.0 -228.0 2.0}

test arc-1.1 {a clear arc takes the slower side state, in either order} -body {
    set found {}
    foreach delays {{1.2e-10 1.3e-10} {1.3e-10 1.2e-10}} {
        set figures [dict create arcs {}]
        foreach side {A=0 A=1} delay $delays {
            dict set figures arcs [list D X fall $side 0.01 0.002] [list delay $delay transition 2e-11]
        }
        lappend found [dict get [stretch::arc_point srdr_stretch_1 $figures D X fall clear 0.01 0.002] delay]
    }
    set found
} -result {1.3e-10 1.3e-10}

test arc-1.2 {a missing side state fails} -body {
    set figures [dict create arcs [dict create [list D X fall A=0 0.01 0.002] {delay 1e-10 transition 2e-11}]]
    stretch::arc_point srdr_stretch_1 $figures D X fall clear 0.01 0.002
} -returnCodes error -match glob -result {*A=1*}

test liberty-1.1 {the cell group is an ff clocked on A with next state 1 and the clear pins at their active levels} -body {
    set lines [stretch::ff_group srdr_stretch_1]
    list [string match {*ff ("IQ", "IQ_N")*} [lindex $lines 0]] {*}[lmap line [lrange $lines 1 3] {string trim $line}]
} -result {1 {clocked_on : "A" ;} {next_state : "1" ;} {clear : "D|D_N|!RESET_B" ;}}

test probe-1.1 {a probe edit sets the width of every finger it names and scales its junctions} -body {
    set text "X1 xb clrb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.63 l=0.15
X2 VPWR clrb xb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.63 l=0.15
X3 xb A s2 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.64 l=0.15"
    split [stretch_probe::edit $text {{p clrb xb 0.42}}] \n
} -result {{X1 xb clrb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0666667 pd=0.58 as=0.133333 ps=1.58 w=0.42 l=0.15} {X2 VPWR clrb xb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0666667 pd=0.58 as=0.0666667 ps=0.58 w=0.42 l=0.15} {X3 xb A s2 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.64 l=0.15}}

test probe-1.2 {an edit that matches no device fails} -body {
    stretch_probe::edit "X3 xb A s2 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.64 l=0.15" {{p A xb 1.0}}
} -returnCodes error -result {stretch_probe: the edit {p A xb 1.0} matches no device}

test probe-1.3 {a named device without a width fails} -body {
    stretch_probe::edit "X3 xb A s2 VNB sky130_fd_pr__nfet_01v8 ad=0.1 l=0.15" {{n A xb 1.0}}
} -returnCodes error -result {stretch_probe: X3 has no width}

# A second simulation of the A pulse-width search on the schematic at tt:
# the cell must work at the written constraint and fail 2 ps under the edge.
test search-1.1 {the written A pulse width works and the edge less 2 ps does not} -body {
    set corner [corners::get [file join $root signoff skril.limits.toml] tt_025C_1v80]
    set netlist [file join $root views cdl srdr_stretch_1.cdl]
    set folder [scratch search]
    set entry {pulse A rise pulse_high}
    set deck [file join $folder first.spice]
    set count [deck::write_runs srdr_stretch_1 $corner $netlist $deck [list [stretch::search_run srdr_stretch_1 $corner $entry 0 400]]]
    set line [lindex [run_ngspice srdr_stretch_1 $corner $deck $count] 0]
    set found [stretch::edge srdr_stretch_1 {pulse A rise} [results::fields $deck srdr_stretch_1 1 [lrange [split $line] 4 end] {lo hi lo_works hi_works}]]
    set written [stretch::constraint $found]

    set deck [file join $folder second.spice]
    set count [deck::write_runs srdr_stretch_1 $corner $netlist $deck [list [stretch::search_run srdr_stretch_1 $corner $entry [expr {$found - 2}] $written]]]
    set line [lindex [run_ngspice srdr_stretch_1 $corner $deck $count] 0]
    set second [results::fields $deck srdr_stretch_1 1 [lrange [split $line] 4 end] {lo hi lo_works hi_works}]
    list [dict get $second lo_works] [dict get $second hi_works] [expr {$written > $found}]
} -result {0 1 1}

cleanupTests
