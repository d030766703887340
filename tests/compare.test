# The hs comparison's reader of delay tables, on a Liberty written in the
# kit's attribute order.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

source [file join $root doc compare.tcl]
set kit [file join $tests_dir cases kit_order.lib]

proc rise {tables related when} {
    return [lindex [dict get $tables $related $when cell_rise] 2 0 0]
}

test compare-1.1 {a group's tables go to the related pin and when that follow them} -body {
    set tables [compare::timing_tables $kit nokit_xor2_1 X]
    list [rise $tables A (!B)] [rise $tables A (B)] [rise $tables B ""] [lsort [dict keys $tables]]
} -result {0.1 0.3 0.5 {A B}}

test compare-1.2 {another output's and another cell's groups stay out} -body {
    list [rise [compare::timing_tables $kit nokit_xor2_1 Y] A ""] [dict keys [dict get [compare::timing_tables $kit nokit_xor2_1 X] A]]
} -result {0.9 {(!B) (B)}}

test compare-1.3 {an output with no delay table, or a missing file, fails} -body {
    list [catch {compare::timing_tables $kit nokit_xor2_1 Z} message] [string equal $message "compare: $kit has no delay table of nokit_xor2_1 pin Z"] \
        [catch {compare::timing_tables /nonexistent/kit.lib nokit_xor2_1 X}]
} -result {1 1 1}

cleanupTests
