# Liberty and Verilog writers.

package require tcltest 2
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
set fixtures [file join $tests_dir fixtures]
source [file join $root char liberty.tcl]
source [file join $root char verilog.tcl]
source [file join $tests_dir lib sta_read.tcl]

set liberty::lef_folder $cases
set scratch [file join [temporaryDirectory] liberty_tests]

# A results folder holding the fixture, with one line changed where asked.
proc results_folder {name {index ""} {text ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder srdr_and2_1 tt_025C_1v80]
    set handle [open [file join $::fixtures srdr_and2_1_tt_025C_1v80.results]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {$index ne ""} {
        lset lines $index $text
    }
    set handle [open [file join $folder srdr_and2_1 tt_025C_1v80 results.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

test liberty-1.1 {the library reads in OpenSTA with no warning} -body {
    set output [file join $scratch tt.lib]
    liberty::write tt_025C_1v80 $output [results_folder good] srdr_and2_1
    sta_read $output
} -result {}

test liberty-1.2 {a library with a broken table does draw OpenSTA's word} -body {
    set handle [open [file join $scratch tt.lib]]
    set text [read $handle]
    close $handle
    set broken [file join $scratch broken.lib]
    set handle [open $broken w]
    puts $handle [regsub {cell_rise \("delay_template"\)} $text {cell_rise ("no_template")}]
    close $handle
    expr {[llength [sta_read $broken]] > 0}
} -result 1

test liberty-1.3 {area comes from the LEF size, and the spacer state is the cell's leakage} -body {
    set handle [open [file join $scratch tt.lib]]
    set text [read $handle]
    close $handle
    list [regexp {area : 19.1808 ;} $text] [regexp {cell_leakage_power : 0.0351\d* ;} $text] \
        [regexp -all {leakage_power \(\)} $text] [regexp -all {timing_type : combinational ;} $text] \
        [regexp -all {timing_type : min_pulse_width ;} $text]
} -result {1 1 9 4 4}

test liberty-1.4 {a state that the operating point loses fails} -body {
    set folder [results_folder lost 325 {leakage A=1/A_N=0/B=1/B_N=0 power=0.000195646 X=0.9 X_N=7.5367E-09}]
    catch {liberty::write tt_025C_1v80 [file join $scratch lost.lib] $folder srdr_and2_1} message
    set message
} -match glob -result {*lost its state A&!A_N&B&!B_N*}

test liberty-1.4b {an output held 0.181 V off its rail fails, 0.179 V off passes} -body {
    set verdicts {}
    foreach level {1.619 1.621} {
        set folder [results_folder edge 325 "leakage A=1/A_N=0/B=1/B_N=0 power=0.000195646 X=$level X_N=7.5367E-09"]
        lappend verdicts [catch {liberty::write tt_025C_1v80 [file join $::scratch edge.lib] $folder srdr_and2_1}]
    }
    set verdicts
} -result {1 0}

test liberty-1.5 {a missing LEF fails} -setup {
    set liberty::lef_folder /nonexistent/nokit
} -body {
    catch {liberty::write tt_025C_1v80 [file join $scratch nolef.lib] [results_folder nolef] srdr_and2_1} message
    set message
} -cleanup {
    set liberty::lef_folder $cases
} -match glob -result {*no LEF for srdr_and2_1*}

test liberty-1.6 {a results file of another corner fails} -body {
    catch {liberty::write ss_100C_1v60 [file join $scratch ss.lib] [results_folder good] srdr_and2_1} message
    set message
} -match glob -result {*results of srdr_and2_1 in */ss_100C_1v60/results.txt: the file is missing*}

# Verilog

test verilog-1.1 {a lookup on a grid point is the table's value} -body {
    set table {{0.01 0.02} {0.001 0.002} {{1 2} {3 4}}}
    list [verilog::lookup $table 0.01 0.001] [verilog::lookup $table 0.02 0.002] [verilog::lookup $table 0.01 0.002]
} -result {1.0 4.0 2.0}

test verilog-1.2 {a lookup between points is bilinear, on both axes in their own sense} -body {
    set table {{0.01 0.02} {0.001 0.002} {{1 2} {3 5}}}
    lmap at {{0.015 0.001} {0.01 0.0015} {0.015 0.0015}} {format %.6f [verilog::lookup $table {*}$at]}
} -result {2.000000 1.500000 2.750000}

test verilog-1.3 {specify delays are the tt tables at 22.5 ps and 2 fF} -body {
    set tables [verilog::read_liberty [file join $scratch tt.lib]]
    set rise [verilog::lookup [dict get $tables srdr_and2_1 X A cell_rise] 0.0225 0.002]
    set text [join [verilog::module srdr_and2_1 $tables tt.lib] \n]
    list [regexp -all {\) = \(} $text] [string match [format "*(A => X) = (%.4f, *" $rise] $text] \
        [expr {$rise > 0.05 && $rise < 0.2}]
} -result {4 1 1}

test verilog-1.4 {a Liberty without a table of an arc fails} -body {
    set tables [verilog::read_liberty [file join $scratch tt.lib]]
    dict unset tables srdr_and2_1 X_N B_N
    catch {verilog::module srdr_and2_1 $tables tt.lib} message
    set message
} -match glob -result {*no delay table of srdr_and2_1 from B_N to X_N*}

test verilog-1.5 {a missing Liberty fails} -body {
    catch {verilog::read_liberty /nonexistent/nokit.lib} message
    set message
} -result {verilog: cannot read /nonexistent/nokit.lib}

file delete -force $scratch [file join [temporaryDirectory] sta_read.tcl]
cleanupTests
