# The reset rule on small netlists: the NOR, buffers and inverters in front
# of rstb, precharge gates, and netlists it cannot read.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

source [file join $root benches reset_rule.tcl]
set base [file join $tests_dir cases rule_srdr_and2_1.spice]

proc scratch {name} {
    set folder [file join [temporaryDirectory] rule_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The case netlist with each {pattern replacement} applied to its lines.
proc variant {name edits} {
    set handle [open $::base]
    set text [read $handle]
    close $handle
    foreach {pattern replacement} $edits {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "the edit '$pattern' matches nothing"
        }
    }
    set path [file join [scratch $name] $name.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc verdict {path} {
    return [rule::check srdr_and2_1 [netlist::read $path srdr_and2_1]]
}

# The NOR's output goes to nor_out, and a chain of inverters from it to rstb.
proc chain {name count} {
    set lines {}
    set from nor_out
    for {set i 1} {$i <= $count} {incr i} {
        set to [expr {$i == $count ? "rstb" : "chain$i"}]
        lappend lines "XMbp$i $to $from VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" \
            "XMbn$i $to $from VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        set from $to
    }
    return [variant $name [list \
        {^XMr2 rstb } {XMr2 nor_out } {^XMr3 rstb } {XMr3 nor_out } {^XMr4 rstb } {XMr4 nor_out } \
        {^\.ends} "[join $lines \n]\n.ends"]]
}

test rule-1.1 {rstb from the NOR of X and X_N passes} -body {
    verdict $base
} -result {1 {rstb is the NOR of X and X_N through 0 inverters and gates the precharge of dt, df, st1}}

test rule-1.2 {the cell's CDL passes} -body {
    lindex [verdict [file join $root views cdl srdr_and2_1.cdl]] 0
} -result 1

test rule-1.3 {rstb from an inverter of X alone fails} -body {
    lindex [verdict [variant inverter {{^XMr2 rstb X_N nor1} {XMr2 rstb VGND nor1} {^XMr4 rstb X_N VGND} {XMr4 rstb VGND VGND}}]] 0
} -result 0

test rule-1.4 {one non-inverting buffer after the NOR passes, two fail} -body {
    list [lindex [verdict [chain one_buffer 2]] 0] [verdict [chain two_buffers 4]]
} -result {1 {0 {chain2 is a gate of chain1 with truth table 10 after 2 inverters, not the NOR of X and X_N}}}

test rule-1.5 {a single inverter after the NOR gives the wrong sense and fails} -body {
    verdict [chain inverted 1]
} -result {0 {rstb is the NOR of X and X_N inverted}}

test rule-1.6 {a precharge gated by anything but rstb fails} -body {
    verdict [variant stray {{^XMps1 st1 rstb VPWR} {XMps1 st1 VGND VPWR}}]
} -result {0 {XMps1 precharges st1 from VGND, not from rstb}}

test rule-1.7 {a stack node with no precharge fails, and a dummy gated by VPWR does not count} -body {
    list [verdict [variant missing {{^XMps1 [^\n]*\n} {}}]] \
        [lindex [verdict [variant dummy {{^XMps1 st1 rstb VPWR} {XMps1 st1 VPWR VPWR}}]] 0]
} -result {{0 {st1 has no precharge gated by rstb}} 0}

test rule-1.8 {a keeper gated by VPWR is a dummy and leaves the rule met} -body {
    lindex [verdict [variant keeper {{^XMkt dt X VPWR} {XMkt dt VPWR VPWR}}]] 0
} -result 1

test rule-1.9 {nets that resistors split are one net} -body {
    lindex [verdict [variant split {{^XMpt dt rstb VPWR} {XMpt dt rstb__1 VPWR} {^\.ends} "R1 rstb rstb__1 10\n.ends"}]] 0
} -result 1

test rule-2.1 {a missing netlist fails and names it} -body {
    catch {verdict /nonexistent/nokit.spice} message
    set message
} -result {netlist: /nonexistent/nokit.spice: the file is missing}

test rule-2.2 {a line that is no device fails} -body {
    catch {verdict [variant garbled {{^Cw1 rstb VGND 1e-15} {Q1 rstb VGND}}]} message
    string match {*line 21: cannot read 'Q1 rstb VGND'} $message
} -result 1

test rule-2.3 {a netlist without rstb fails rather than passing or giving 0} -body {
    catch {verdict [variant unnamed {{rstb} {reset}}]} message
    set message
} -result {rule: the netlist of srdr_and2_1 has no net rstb}

test rule-2.4 {an instance of another cell means the netlist is not flat, and fails} -body {
    catch {verdict [variant hierarchy {{^\.ends} "X9 rstb VGND VPWR VNB nokit_buf_1\n.ends"}]} message
    string match {*is not a MOS device, so the netlist is not flat} $message
} -result 1

test rule-2.5 {a file without the cell's subcircuit fails} -body {
    catch {rule::check srdr_and2_1 [netlist::read $base nokit_and2_1]} message
    set message
} -result "netlist: $base: no complete subcircuit nokit_and2_1"

test rule-3.1 {run as signoff runs it, the rule prints its verdict and reads SIGNOFF_NETLIST} -body {
    set output [exec env SIGNOFF_NETLIST=$base tclsh [file join $root benches reset_rule.tcl] srdr_and2_1]
    lindex [split $output \n] end
} -result {reset_rule = 1}

test rule-3.2 {run on a netlist it cannot read, the rule exits 1} -body {
    list [catch {exec tclsh [file join $root benches reset_rule.tcl] srdr_and2_1 /nonexistent/nokit.spice 2>@1} output] \
        [string match *missing* $output]
} -result {1 1}

file delete -force [file join [temporaryDirectory] rule_tests]
cleanupTests
