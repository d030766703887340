# Characterise one cell at one corner: write the deck, run ngspice on one
# thread, and keep its RESULT lines as the results file.
#
#   tclsh char/run.tcl CELL CORNER NETLIST FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here corners.tcl]

proc characterise {cell corner_name netlist folder {kinds ""}} {
    set root [file dirname $::here]
    set corner [corners::get [file join $root signoff skril.limits.toml] $corner_name]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set log [file join $folder ngspice.log]
    set results [file join $folder results.txt]
    file delete -force $results

    set expected [deck::write $cell $corner $netlist $deck $kinds]

    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $cell at $corner_name ($message); see $log"
    }

    set handle [open $log]
    set text [read $handle]
    close $handle
    set lines [list "# $cell $corner_name results written by char/run.tcl from $netlist"]
    foreach line [split $text \n] {
        if {[string match "RESULT *" $line]} {
            lappend lines [string range $line 7 end]
        }
    }
    if {[lindex $lines end] ne "end $expected"} {
        error "ngspice stopped short on $cell at $corner_name: [expr {[llength $lines] - 1}] of [expr {$expected + 1}] result lines; see $log"
    }
    set handle [open $results w]
    puts $handle [join $lines \n]
    close $handle
    return $results
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh char/run.tcl CELL CORNER NETLIST FOLDER"
        exit 2
    }
    if {[catch {characterise {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
