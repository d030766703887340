# Runs tech/kit_rules.drc with KLayout on cell GDS files and lists each
# violation by rule and place. A GDS that KLayout can't read, a run with no
# gate in it, or a report that can't be parsed raises an error.

namespace eval kit_rules {
    variable runset [file join [file dirname [file normalize [info script]]] kit_rules.drc]
    variable rules {poly.7}
}

# Returns one {rule x y} for each violation, at the centre of its marker in um.
proc kit_rules::check {gds folder} {
    variable runset
    variable rules
    if {![file isfile $gds]} {
        error "cannot read GDS file $gds"
    }
    file mkdir $folder
    set report [file join [file normalize $folder] [file rootname [file tail $gds]].lyrdb]
    file delete $report
    if {[catch {exec klayout -b -r $runset -rd input=[file normalize $gds] -rd report=$report 2>@1} output]} {
        error "KLayout failed on $gds: [string trim $output]"
    }
    if {![regexp -line {^gates (\d+)$} $output -> gates]} {
        error "KLayout gave no gate count for $gds"
    }
    if {$gates == 0} {
        error "$gds has no gate, so no rule was judged"
    }
    if {[catch {open $report r} channel]} {
        error "KLayout wrote no report for $gds"
    }
    set text [read $channel]
    close $channel

    # Every rule must appear as a category, so that a rule that did not run
    # can't pass as one with no violation.
    foreach rule $rules {
        if {![regexp "<name>[string map {. \\.} $rule]</name>" $text]} {
            error "report for $gds has no category $rule"
        }
    }

    set found {}
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'([^']+)'</category>} $body -> rule]
                || ![regexp {<value>(?:polygon|edge-pair|box): (\([^<]*[0-9.],-?[0-9.][^<]*)</value>} $body -> shape]} {
            error "unparsed item in the report for $gds: [string trim $body]"
        }
        set xs {}
        set ys {}
        foreach {-> x y} [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} $shape] {
            lappend xs $x
            lappend ys $y
        }
        set xs [lsort -real $xs]
        set ys [lsort -real $ys]
        lappend found [list $rule \
            [format %.3f [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]] \
            [format %.3f [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]]
    }
    return $found
}

# tclsh tech/kit_rules.tcl FOLDER GDS...: one line per cell, exit 1 on any
# violation or error.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh kit_rules.tcl FOLDER GDS..."
        exit 2
    }
    set status 0
    foreach gds [lrange $argv 1 end] {
        set cell [file rootname [file tail $gds]]
        if {[catch {kit_rules::check $gds [lindex $argv 0]} found]} {
            puts "FAIL $cell: $found"
            set status 1
        } elseif {[llength $found]} {
            puts "FAIL $cell: [llength $found] violations"
            foreach item $found {
                lassign $item rule x y
                puts "    $rule at ($x, $y)"
            }
            set status 1
        } else {
            puts "PASS $cell: [join $kit_rules::rules {, }]"
        }
    }
    exit $status
}
