# Characterise one cell at one corner: write the deck, run ngspice on one
# thread, and keep its RESULT lines as the results file. The runs at each
# output's max_capacitance need the drive runs' answer, so they go in a
# second deck once the first has run, and the loop runs at each input's
# min_pulse_width in a third.
#
#   tclsh char/run.tcl CELL CORNER NETLIST FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here deck.tcl]
source [file join $here corners.tcl]
source [file join $here results.tcl]

# One deck, run to its end line. Returns its RESULT lines without that line.
proc run_deck {cell corner netlist folder name kinds limits {widths ""}} {
    set deck [file join $folder $name.spice]
    set expected [deck::write $cell $corner $netlist $deck $kinds $limits $widths]
    return [run_ngspice $cell $corner $deck $expected]
}

proc run_ngspice {cell corner deck expected} {
    set log [file rootname $deck].log
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $cell at [dict get $corner name] ($message); see $log"
    }

    set handle [open $log]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match "RESULT *" $line]} {
            lappend lines [string range $line 7 end]
        }
    }
    if {[lindex $lines end] ne "end $expected"} {
        error "ngspice stopped short on $cell at [dict get $corner name]: [expr {[llength $lines] - 1}] of [expr {$expected + 1}] result lines; see $log"
    }
    return [lrange $lines 0 end-1]
}

proc write_results {path header lines} {
    set handle [open $path w]
    puts $handle [join [concat [list $header] $lines [list "end [llength $lines]"]] \n]
    close $handle
}

proc characterise {cell corner_name netlist folder {kinds ""}} {
    set root [file dirname $::here]
    set corner [corners::get [file join $root signoff skril.limits.toml] $corner_name]
    if {$kinds eq ""} {
        set kinds $deck::kinds
    }

    # The loop runs need the pulse runs, and both need the drive runs
    set first {}
    foreach kind $kinds {
        if {[lsearch -exact $deck::limited $kind] < 0} {
            lappend first $kind
        }
    }
    set loop [expr {"loop" in $kinds}]
    set pulse [expr {"pulse" in $kinds || $loop}]
    if {$pulse && "drive" ni $first} {
        lappend first drive
    }

    file mkdir $folder
    set results [file join $folder results.txt]
    file delete -force $results
    set header "# $cell $corner_name results written by char/run.tcl from $netlist"
    set vdd [dict get $corner vdd]
    set info [cells::get $cell]

    set lines [run_deck $cell $corner $netlist $folder deck $first {}]
    write_results $results $header $lines
    if {!$pulse} {
        return $results
    }

    set figures [results::read $results $cell $vdd]
    set limits [dict create]
    foreach output [dict get $info outputs] {
        dict set limits $output [results::max_capacitance $figures $cell $output $vdd]
    }
    lappend lines {*}[run_deck $cell $corner $netlist $folder limits pulse $limits]
    write_results $results $header $lines
    if {!$loop} {
        return $results
    }

    set figures [results::read $results $cell $vdd]
    set widths [dict create]
    foreach pin [dict get $info inputs] {
        dict set widths $pin [results::pin_pulse_width $figures $cell $pin $vdd]
    }
    lappend lines {*}[run_deck $cell $corner $netlist $folder loop loop $limits $widths]
    write_results $results $header $lines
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
