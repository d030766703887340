# Runs every tests/*.test in its own tclsh and adds up tcltest's counts.
# A file that crashes or prints no count fails as a whole.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status && !$fail} {
        puts "$name: exited with an error after its tests, counted as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
