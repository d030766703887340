# The kit rules that signoff's KLayout deck lacks (tech/kit_rules.tcl).

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $tests_dir lib magic.tcl]
source [file join $root tech kit_rules.tcl]

set run [file join $root build tests kit_rules]
file delete -force $run

# GDS of a case .mag, written as the Makefile writes a cell's.
proc case_gds {name} {
    set gds [file join $::run $name.gds]
    magic_script gds.tcl [file join $::run magic $name] \
        [dict create CELL $name MAG [file join $::cases $name.mag] GDS $gds]
    return $gds
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.001}
}

# poly.7

test kit_rules-1.1 {a source 0.245 um long fails poly.7 at its place} -body {
    set found [kit_rules::check [case_gds source_drain_short] $run]
    lassign [lindex $found 0] rule x y
    list [llength $found] $rule [near $x 0.3775] [near $y 0.71]
} -result {1 poly.7 1 1}

test kit_rules-1.2 {sources and drains of 0.25 um pass} -body {
    kit_rules::check [case_gds source_drain_exact] $run
} -result {}

# Runs that can't judge

test kit_rules-2.1 {a missing GDS is an error naming it} -body {
    kit_rules::check [file join $cases absent.gds] $run
} -returnCodes error -match glob -result "cannot read GDS file *cases/absent.gds"

test kit_rules-2.2 {a file that is no GDS stream is an error} -body {
    kit_rules::check [file join $cases broken_stream.txt] $run
} -returnCodes error -match glob -result "KLayout failed on *broken_stream.txt: *"

test kit_rules-2.3 {a layout with no gate is an error} -body {
    kit_rules::check [case_gds short_mask_hints] $run
} -returnCodes error -match glob -result "*short_mask_hints.gds has no gate, so no rule was judged"

test kit_rules-2.4 {a report without a rule's category is an error} -setup {
    set kept $kit_rules::runset
    set kit_rules::runset [file join $cases kit_rules_no_rule.drc]
} -body {
    kit_rules::check [case_gds source_drain_short] [file join $run no_rule]
} -cleanup {
    set kit_rules::runset $kept
} -returnCodes error -match glob -result "report for * has no category poly.7"

test kit_rules-2.5 {an item the reader does not know is an error} -setup {
    set kept $kit_rules::runset
    set kit_rules::runset [file join $cases kit_rules_edges.drc]
} -body {
    kit_rules::check [case_gds source_drain_short] [file join $run edges]
} -cleanup {
    set kit_rules::runset $kept
} -returnCodes error -match glob -result "unparsed item in the report for *"

# Command line

test kit_rules-3.1 {the command fails on one bad cell and reports the others} -body {
    set short [case_gds source_drain_short]
    set exact [case_gds source_drain_exact]
    set status [catch {exec tclsh [file join $root tech kit_rules.tcl] [file join $run command] $short $exact} output]
    list $status $output
} -match glob -result {1 {FAIL source_drain_short: 1 violations
    poly.7 at (0.37*, 0.710)
PASS source_drain_exact: poly.7*}}

cleanupTests
