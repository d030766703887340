# Energy budget of srdr_and2_1 by node: C V2 of each net that swings once
# in an evaluation, from the extracted netlist, against the bench's energy of
# each code. What the nets do not account for is the precharge fight and the
# crowbar current of the inverters and the NOR.
#
#   tclsh doc/sizing/budget.tcl EXTRACTED STEP

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root doc sizing probe.tcl]

namespace eval budget {
    variable cell srdr_and2_1
    variable load 2e-15
    variable corners {tt_025C_1v80 1.8 ss_100C_1v60 1.6}

    # The nets that swing in each code, firing rail first. Code AB = 01
    # fires X_N through A_N and discharges st1 through B; 10 turns A on,
    # which joins dt to st1 while both are high.
    variable codes {
        00 {X_N df rstb}
        01 {X_N df rstb st1}
        10 {X_N df rstb}
        11 {X dt rstb st1 nor1 kt}
    }
}

# Capacitance of every net that any code swings, F.
proc budget::nets {netlist} {
    variable cell
    variable codes
    set design [netlist::read $netlist $cell]
    set nets [dict create]
    foreach {code list} $codes {
        foreach net $list {
            if {$net ni [dict get $design nets]} {
                error "budget: $netlist has no net $net"
            }
            dict set nets $net [netlist::capacitance $design $net]
        }
    }
    return $nets
}

# Per code and corner: the nets' C V2 with the load on the firing rail, the
# bench's energy, and what is left, all in fJ.
proc budget::codes {nets figures} {
    variable codes
    variable corners
    variable load
    set rows {}
    foreach {code list} $codes {
        foreach {corner vdd} $corners {
            set farads $load
            foreach net $list {
                set farads [expr {$farads + [dict get $nets $net]}]
            }
            set key srdr_and2_1_tb.energy_code${code}_fj
            if {![dict exists $figures $corner $key]} {
                error "budget: no $key at $corner"
            }
            set bench [dict get $figures $corner $key]
            set nodes [expr {$farads * $vdd * $vdd * 1e15}]
            lappend rows [list $code $corner $nodes $bench [expr {$bench - $nodes}]]
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/sizing/budget.tcl EXTRACTED STEP"
        exit 2
    }
    lassign $argv netlist step
    set nets [budget::nets $netlist]
    puts "node  C (fF)  C V2 at tt (fJ)  C V2 at ss (fJ)"
    dict for {net farads} $nets {
        puts [format "%-5s %6.2f %8.1f %8.1f" $net [expr {$farads * 1e15}] \
            [expr {$farads * 1.8 * 1.8 * 1e15}] [expr {$farads * 1.6 * 1.6 * 1e15}]]
    }
    puts "code  corner         nodes (fJ)  bench (fJ)  rest (fJ)"
    cd $root
    foreach row [budget::codes $nets [probe::load $step]] {
        lassign $row code corner nodes bench rest
        puts [format "%-5s %-14s %8.1f %10.1f %9.1f" $code $corner $nodes $bench $rest]
    }
}
