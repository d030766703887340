# The sizing probe and the energy budget of doc/sizing, on small netlists
# and figure files with known answers.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root doc sizing probe.tcl]
source [file join $root doc sizing budget.tcl]

proc scratch {name} {
    set folder [file join [temporaryDirectory] sizing_tests $name]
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

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set extracted [probe::slurp [file join $cases sizing_cell.spice]]
set schematic [probe::slurp [file join $cases sizing_cell.cdl]]
set names [probe::names [file join $cases sizing_cell.cdl]]

proc line {text head} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $head} {
            return $line
        }
    }
    return ""
}

# Edits

test edit-1.1 {a width edit scales each finger by the new total, with its junctions} -body {
    set text [probe::edit $extracted {{size Mxp w 1.2}} $names]
    list [line $text X0] [line $text X1]
} -result {{X0 X dt VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16 pd=1.45 as=0.08 ps=0.85 w=0.6 l=0.15} {X1 VPWR dt X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.08 pd=0.85 as=0.16 ps=1.45 w=0.6 l=0.15}}

test edit-1.2 {the schematic takes the total width and the length as given} -body {
    set text [probe::edit $schematic {{size Mxp w 1.2} {size Mb l 0.3}} ""]
    list [line $text XMxp] [line $text XMb]
} -result {{XMxp X dt VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.2 nf=2 m=1} {XMb st1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.3 W=1.05 nf=1 m=1}}

test edit-1.3 {a channel net moves and a gate changes on whichever side the extraction put them} -body {
    set text [probe::edit $extracted {{move Mkt kt ks} {gate Mb A}} $names]
    list [line $text X2] [line $text X3]
} -result {{X2 VPWR X ks VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15} {X3 VGND A st1 VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.7 as=0.15 ps=1.3 w=1.05 l=0.15}}

test edit-1.4 {an added device gets the kit's junctions, takes later edits, and a removed one goes} -body {
    set text [probe::edit $extracted {{add Mk2 pfet_01v8_hvt dt VGND kt VPB 0.42 0.15} {size Mk2 l 0.6} {remove Mkt}} $names]
    list [line $text XMk2] [line $text X2]
} -result {{XMk2 dt VGND kt VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 as=0.1218 pd=1.42 ps=1.42 w=0.42 l=0.6} {}}

test edit-1.5 {a wiring edit scales every capacitor on the net, and the schematic has none to scale} -body {
    list [line [probe::edit $extracted {{wiring X 0.7}} $names] Cw0] \
        [expr {[probe::edit $schematic {{wiring X 0.7}} ""] eq [probe::edit $schematic {} ""]}]
} -result {{Cw0 X VGND 7e-16} 1}

test edit-2.5 {a wiring edit of a net with no capacitor, or with a bad factor, fails} -body {
    list [fails {probe::edit $extracted {{wiring kt 0.5}} $names} {*no wiring capacitor on kt*}] \
        [fails {probe::edit $extracted {{wiring X -1}} $names} {*not wiring NET FACTOR*}]
} -result {1 1}

test edit-2.1 {an edit of a device the netlist lacks fails} -body {
    fails {probe::edit $extracted {{size Mzz w 1}} $names} {*no device Mzz*}
} -result 1

test edit-2.2 {an unknown edit, a bad size and a short add fail} -body {
    list [fails {probe::edit $extracted {{resize Mb 1}} $names} {*unknown edit*}] \
        [fails {probe::edit $extracted {{size Mb w -1}} $names} {*sets w to -1*}] \
        [fails {probe::edit $extracted {{add Mk2 pfet_01v8_hvt dt VGND kt}} $names} {*not add NAME*}]
} -result {1 1 1}

test edit-2.3 {an extracted device that the schematic lacks fails} -body {
    set text [string map {".ends" "X9 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"} $extracted]
    fails {probe::edit $text {} $names} {*has no schematic device*}
} -result 1

test edit-2.4 {parallel devices in the schematic cannot be told apart} -body {
    set folder [scratch parallel]
    spill [file join $folder cell.cdl] [string map {".ends" "XMb2 st1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n.ends"} $schematic]
    fails {probe::names [file join $folder cell.cdl]} {*are parallel*}
} -result 1

# Steps

test step-1.1 {a step's edits follow those of the steps it builds on} -body {
    set probe::steps [dict create]
    probe::step one "" "first" {{size Mb w 1}}
    probe::step two one "second" {{size Mb l 0.2}}
    probe::edits two
} -result {{size Mb w 1} {size Mb l 0.2}}

test step-1.2 {a step defined twice or on an unknown parent fails} -body {
    list [fails {probe::step one "" "again" {}} {*defined twice*}] \
        [fails {probe::step three nothing "" {}} {*not defined before it*}] \
        [fails {probe::edits nothing} {*no step nothing*}]
} -result {1 1 1}

test step-1.3 {an area goes on a drawn step only, and an edited step takes its drawing's} -body {
    set probe::steps [dict create]
    probe::step drawn "" "a drawing" {}
    probe::step edited drawn "an edit" {{size Mb w 1}} "kept"
    probe::area drawn 27.173
    list [probe::drawing edited] [dict get $probe::steps drawn area] [dict get $probe::steps edited outcome] \
        [fails {probe::area edited 1} {*no drawn step*}] [fails {probe::area nothing 1} {*no drawn step*}]
} -result {drawn 27.173 kept 1 1}

# Rows and misses

test rows-1.1 {rows of the cell with a bound, not its stretch rows nor another cell's} -body {
    set folder [scratch rows]
    spill [file join $folder a.toml] [join {
        {[[spec]]} {name = "srdr_and2_1_drive_pct"} {figure = "srdr_and2_1_tb.drive_pct"} {min = 90} {cell = "srdr_and2_1"}
        {[[spec]]} {name = "srdr_and2_1_energy_fj"} {figure = "srdr_and2_1_tb.energy_fj"} {stretch = true} {cell = "srdr_and2_1"}
        {[[spec]]} {name = "srdr_xor2_1_wrong"} {figure = "srdr_xor2_1_tb.wrong"} {max = 0} {cell = "srdr_xor2_1"}
        {[[bench]]} {name = "srdr_and2_1_tb"}
        {[[spec]]} {name = "srdr_and2_1_rest_pct"} {figure = "srdr_and2_1_tb.rest_pct"} {min = -10} {max = 10} {cell = "srdr_and2_1"}
    } \n]\n
    probe::rows [list [file join $folder a.toml]]
} -result {{srdr_and2_1_drive_pct srdr_and2_1_tb.drive_pct 90 {}} {srdr_and2_1_rest_pct srdr_and2_1_tb.rest_pct -10 10}}

set rows {{low srdr_and2_1_tb.drive_pct 90 {}} {band srdr_and2_1_tb.rest_pct -10 10}}

test misses-1.1 {a figure just past either bound misses at its corner, one on the bound does not} -body {
    probe::misses {
        tt_025C_1v80 {srdr_and2_1_tb.drive_pct 90 srdr_and2_1_tb.rest_pct 10.1}
        ss_100C_1v60 {srdr_and2_1_tb.drive_pct 89.9 srdr_and2_1_tb.rest_pct -10}
    } $rows
} -result {{low ss_100C_1v60 89.9} {band tt_025C_1v80 10.1}}

test misses-1.2 {a figure that the benches did not print misses} -body {
    probe::misses {tt_025C_1v80 {srdr_and2_1_tb.drive_pct 95} ss_100C_1v60 {srdr_and2_1_tb.drive_pct 95 srdr_and2_1_tb.rest_pct 0}} $rows
} -result {{band tt_025C_1v80 missing}}

# Figure files

test figures-1.1 {the post script's and ngspice's lines are read at each corner} -body {
    set folder [scratch figures]
    set old [pwd]
    cd $folder
    foreach corner $probe::corners {
        spill [file join build signoff sizing-x.sim.srdr_and2_1_tb spec srdr_and2_1_tb $corner post.log] "drive_pct = 91.5\nwrong = 0\n"
        spill [file join build signoff sizing-x.sim.srdr_and2_1_cases spec srdr_and2_1_cases $corner run.log] \
            "Doing analysis at TEMP = 25\nlate_node_pct       =  9.5e+01\nx_late =  1.9e-02 at=  1.6e-08\n"
    }
    set figures [probe::figures x]
    cd $old
    dict get $figures ss_100C_1v60
} -result {srdr_and2_1_tb.drive_pct 91.5 srdr_and2_1_tb.wrong 0 srdr_and2_1_cases.late_node_pct 9.5e+01 srdr_and2_1_cases.x_late 1.9e-02}

test figures-1.2 {a missing log or one without figures fails} -body {
    set folder [scratch figures_missing]
    set old [pwd]
    cd $folder
    set missing [fails {probe::figures x} {*printed nothing at tt_025C_1v80*}]
    foreach corner $probe::corners {
        spill [file join build signoff sizing-x.sim.srdr_and2_1_tb spec srdr_and2_1_tb $corner post.log] "no numbers here\n"
    }
    set empty [fails {probe::figures x} {*holds no figures*}]
    cd $old
    list $missing $empty
} -result {1 1}

test load-1.1 {a step's figures file that is missing or garbled fails} -body {
    set folder [scratch load]
    set old [pwd]
    cd $folder
    set missing [fails {probe::load y} {*has not been run*}]
    spill [file join build sizing y figures.txt] "tt_025C_1v80 srdr_and2_1_tb.drive_pct 91\ntt_025C_1v80 srdr_and2_1_tb.wrong\n"
    set garbled [fails {probe::load y} {*cannot read*}]
    cd $old
    list $missing $garbled
} -result {1 1}

# Energy budget

test budget-1.1 {a code's nodes are C V2 of its nets with the load, and the rest is the bench's excess} -body {
    set nets {X_N 4e-15 df 5e-15 rstb 3e-15 st1 1e-15 X 4e-15 dt 5e-15 nor1 0 kt 0}
    set figures {}
    foreach code {00 01 10 11} {
        dict set figures tt_025C_1v80 srdr_and2_1_tb.energy_code${code}_fj 60.0
        dict set figures ss_100C_1v60 srdr_and2_1_tb.energy_code${code}_fj 50.0
    }
    lmap row [budget::codes $nets $figures] {
        lassign $row code corner nodes bench rest
        list $code $corner [format %.3f $nodes] [format %.3f $bench] [format %.3f $rest]
    }
} -result {{00 tt_025C_1v80 45.360 60.000 14.640} {00 ss_100C_1v60 35.840 50.000 14.160} {01 tt_025C_1v80 48.600 60.000 11.400} {01 ss_100C_1v60 38.400 50.000 11.600} {10 tt_025C_1v80 45.360 60.000 14.640} {10 ss_100C_1v60 35.840 50.000 14.160} {11 tt_025C_1v80 48.600 60.000 11.400} {11 ss_100C_1v60 38.400 50.000 11.600}}

test budget-1.2 {a net that the netlist lacks, or a code that the bench did not print, fails} -body {
    list [fails {budget::nets [file join $cases sizing_cell.spice]} {*has no net*}] \
        [fails {budget::codes {X_N 1e-15 df 1e-15 rstb 1e-15 st1 1e-15 X 1e-15 dt 1e-15 nor1 0 kt 0} {tt_025C_1v80 {}}} {*no srdr_and2_1_tb.energy_code00_fj*}]
} -result {1 1}

cleanupTests
