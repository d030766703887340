# The reset rule on small netlists: the NOR, buffers and inverters in front
# of rstb, the pfet paths from VPWR, and netlists it cannot read.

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

# The NOR's output goes to nor_out, and a chain of inverters from it to rstb,
# after any further edits.
proc chain {name count {edits {}}} {
    set lines {}
    set from nor_out
    for {set i 1} {$i <= $count} {incr i} {
        set to [expr {$i == $count ? "rstb" : "chain$i"}]
        lappend lines "XMbp$i $to $from VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" \
            "XMbn$i $to $from VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        set from $to
    }
    return [variant $name [concat $edits [list \
        {^XMr2 rstb } {XMr2 nor_out } {^XMr3 rstb } {XMr3 nor_out } {^XMr4 rstb } {XMr4 nor_out } \
        {^\.ends} "[join $lines \n]\n.ends"]]]
}

# The case netlist's direct keepers of dt and st1 become the drawn cell's
# series keeper through kt and refill through fs.
set series {
    {^XMkt dt X VPWR[^\n]*} "XMkt kt X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\nXMkt2 dt VGND kt VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75"
    {^XMks1 st1 X VPWR[^\n]*} "XMfa fs A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\nXMfs1 st1 B fs VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15"
}

# Edits that add a chain of inverters off rstb, late1 to lateN.
proc late {count} {
    set lines {}
    set from rstb
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "XMlp$i late$i $from VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" \
            "XMln$i late$i $from VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        set from late$i
    }
    return [list {^\.ends} "[join $lines \n]\n.ends"]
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

test rule-4.1 {the drawn cell's series keeper of dt and refill of st1 pass} -body {
    verdict [variant series $series]
} -result {1 {rstb is the NOR of X and X_N through 0 inverters and gates the precharge of dt, df, st1}}

test rule-4.2 {the pfet paths of the drawn cell, the series keeper and the refill among them} -body {
    set design [netlist::read [variant series_paths $series] srdr_and2_1]
    lindex [rule::pfet_paths [dict get $design devices] {dt df st1}] 0
} -result {{dt {{XMpt rstb}} {}} {st1 {{XMps1 rstb}} {}} {df {{XMpf rstb}} {}} {df {{XMkf X_N}} {}} {dt {{XMkt X} {XMkt2 VGND}} kt} {st1 {{XMfa A} {XMfs1 B}} fs}}

test rule-4.4 {a series keeper whose inner device hangs off rstb through three inverters fails} -body {
    verdict [variant late3 [concat $series [late 3] {{^XMkt2 dt VGND kt} {XMkt2 dt late3 kt}}]]
} -result {0 {XMkt2 on the path from VPWR to dt through kt is gated by late3, not by rstb, X, VGND or VPWR}}

test rule-4.5 {a series keeper whose inner device hangs off rstb through four inverters fails} -body {
    verdict [variant late4 [concat $series [late 4] {{^XMkt2 dt VGND kt} {XMkt2 dt late4 kt}}]]
} -result {0 {XMkt2 on the path from VPWR to dt through kt is gated by late4, not by rstb, X, VGND or VPWR}}

test rule-4.6 {a series keeper whose inner device is rstb through one buffer mixes a keeper with a precharge} -body {
    verdict [variant late2 [concat $series [late 2] {{^XMkt2 dt VGND kt} {XMkt2 dt late2 kt}}]]
} -result {0 {the path from VPWR to dt through kt mixes XMkt gated by X with XMkt2 gated by late2}}

test rule-4.7 {a series path whose inner device is gated by an internal node fails} -body {
    list [verdict [variant stack_gate [concat $series {{^XMkt2 dt VGND kt} {XMkt2 dt st1 kt}}]]] \
        [verdict [variant node_gate [concat $series {{^XMkt2 dt VGND kt} {XMkt2 dt df kt}}]]]
} -result {{0 {XMkt2 on the path from VPWR to dt through kt is gated by st1, not by rstb, X, VGND or VPWR}} {0 {XMkt2 on the path from VPWR to dt through kt is gated by df, not by rstb, X, VGND or VPWR}}}

test rule-4.8 {a series precharge whose other device is gated by VGND passes} -body {
    lindex [verdict [variant series_precharge [concat $series \
        {{^XMpt dt rstb VPWR} {XMpt pt rstb VPWR} {^\.ends} "XMpt2 dt VGND pt VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends"}]]] 0
} -result 1

test rule-4.9 {a precharge gated by rstb through one buffer passes, and through two fails} -body {
    set edits [concat $series [late 2] {{^XMpt dt rstb VPWR} {XMpt dt late2 VPWR}}]
    list [lindex [verdict [variant buffered_precharge $edits]] 0] \
        [verdict [chain twice_buffered_precharge 2 $edits]]
} -result {1 {0 {XMpt precharges dt from late2, not from rstb}}}

test rule-4.10 {a refill gated by a net that is not an input of the stack fails} -body {
    list [verdict [variant refill_nor [concat $series {{^XMfa fs A VPWR} {XMfa fs nor1 VPWR}}]]] \
        [verdict [variant refill_complement [concat $series {{^XMfs1 st1 B fs} {XMfs1 st1 B_N fs}}]]]
} -result {{0 {XMfa on the path from VPWR to st1 through fs is gated by nor1, not by rstb, X, A, B, VGND or VPWR}} {0 {XMfs1 on the path from VPWR to st1 through fs is gated by B_N, not by rstb, X, A, B, VGND or VPWR}}}

test rule-4.11 {a refill of a dynamic node fails, and a single refill device gated by B passes} -body {
    list [verdict [variant refill_dt [concat $series {{^XMfs1 st1 B fs} {XMfs1 dt B fs}}]]] \
        [lindex [verdict [variant refill_b [concat $series {{^XMfa fs A VPWR[^\n]*\n} {} {^XMfs1 st1 B fs} {XMfs1 st1 B VPWR}}]]] 0]
} -result {{0 {XMfa on the path from VPWR to dt through fs is gated by A, not by rstb, X, VGND or VPWR}} 1}

test rule-4.12 {a path through two inner nets is examined to its third device} -body {
    set edits [concat $series {{^XMkt2 dt VGND kt} {XMkt2 km VGND kt} {^\.ends} "XMkt3 dt VGND km VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends"}]
    list [lindex [verdict [variant three_pfets $edits]] 0] \
        [verdict [variant three_pfets_stack [concat $edits {{^XMkt3 dt VGND km} {XMkt3 dt st1 km}}]]]
} -result {1 {0 {XMkt3 on the path from VPWR to dt through kt and km is gated by st1, not by rstb, X, VGND or VPWR}}}

test rule-4.13 {a failing path among several fails whether the walk finds it first or last} -body {
    set bad "XMkt3 dt st1 kt VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"
    set loose "XMx dt df VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"
    list [verdict [variant kt_first [concat $series [list {^XMkt2 dt VGND kt} "$bad\nXMkt2 dt VGND kt"]]]] \
        [verdict [variant kt_last [concat $series [list {^\.ends} "$bad\n.ends"]]]] \
        [verdict [variant direct_first [concat $series [list {^(\.subckt[^\n]*)} "\\1\n$loose"]]]] \
        [verdict [variant direct_last [concat $series [list {^\.ends} "$loose\n.ends"]]]]
} -result {{0 {XMkt3 on the path from VPWR to dt through kt is gated by st1, not by rstb, X, VGND or VPWR}} {0 {XMkt3 on the path from VPWR to dt through kt is gated by st1, not by rstb, X, VGND or VPWR}} {0 {XMx precharges dt from df, not from rstb}} {0 {XMx precharges dt from df, not from rstb}}}

test rule-4.14 {a keeper gated by the other rail fails} -body {
    verdict [variant cross_keeper [concat $series {{^XMkt kt X VPWR} {XMkt kt X_N VPWR}}]]
} -result {0 {XMkt on the path from VPWR to dt through kt is gated by X_N, not by rstb, X, VGND or VPWR}}

test rule-4.15 {a series path gated by VGND alone fails, and one with a device gated by VPWR is off} -body {
    list [verdict [variant always_on [concat $series {{^XMkt kt X VPWR} {XMkt kt VGND VPWR}}]]] \
        [lindex [verdict [variant keeper_off [concat $series {{^XMkt kt X VPWR} {XMkt kt VPWR VPWR}}]]] 0]
} -result {{0 {XMkt and XMkt2 hold dt at VPWR all the time, all gated by VGND}} 1}

test rule-4.16 {more pfet paths than the walk follows give 0} -body {
    set lines {}
    set from VPWR
    for {set i 1} {$i <= 9} {incr i} {
        set to [expr {$i == 9 ? "dt" : "ladder$i"}]
        foreach side {a b} {
            lappend lines "XMl$i$side $to rstb $from VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"
        }
        set from $to
    }
    verdict [variant ladder [list {^\.ends} "[join $lines \n]\n.ends"]]
} -result {0 {the pfets from VPWR branch into more than 256 paths, more than the rule walks}}

# The merged xor pull-down and the split complement stack of ao21, on their
# CDL, edited as the case netlist is.
proc cdl_variant {cell name edits} {
    set handle [open [file join $::root views cdl $cell.cdl]]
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
    return [rule::check $cell [netlist::read $path $cell]]
}

test rule-5.1 {the CDL of srdr_xor2_1 and of srdr_ao21_1 pass, with every stack node precharged} -body {
    list [cdl_variant srdr_xor2_1 xor2 {}] [cdl_variant srdr_ao21_1 ao21 {}]
} -result {{1 {rstb is the NOR of X and X_N through 0 inverters and gates the precharge of dt, df, st1, sf1}} {1 {rstb is the NOR of X and X_N through 0 inverters and gates the precharge of dt, df, st1, sf1, sf2}}}

test rule-5.2 {a keeper of the shared xor node st1 may hang off either rail, but a refill of st1 by A_N fails} -body {
    list [lindex [cdl_variant srdr_xor2_1 keeper_xn {{^\.ends} "XMks st1 X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1\n.ends"}] 0] \
        [cdl_variant srdr_xor2_1 refill_an {{^XMra st1 A rf} {XMra st1 A_N rf}}]
} -result {1 {0 {XMra on the path from VPWR to st1 through rb and rf is gated by A_N, not by rstb, X, X_N, A, B, B_N, VGND or VPWR}}}

test rule-5.3 {in ao21, a keeper of sf1 gated by X fails, and so does a refill of sf2 by A1_N} -body {
    list [cdl_variant srdr_ao21_1 keeper_x {{^\.ends} "XMks sf1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1\n.ends"}] \
        [cdl_variant srdr_ao21_1 refill_a1n {{^XMga2 g2 A2_N} {XMga2 g2 A1_N}}]
} -result {{0 {XMks precharges sf1 from X, not from rstb}} {0 {XMga2 on the path from VPWR to sf2 through g2 is gated by A1_N, not by rstb, X_N, A2_N, B1_N, VGND or VPWR}}}

test rule-5.4 {an entry whose stack node names a pin the cell lacks fails} -body {
    dict set cells::cells nokit_xor [cells::get srdr_xor2_1]
    dict set bench::cells nokit_xor [dict replace [dict get $bench::cells srdr_xor2_1] stack_nodes {st1 {{X X_N} {A B C}} sf1 {{X X_N} {A_N B B_N}}}]
    set xor [netlist::read [file join $root views cdl srdr_xor2_1.cdl] srdr_xor2_1]
    list [catch {rule::check nokit_xor $xor} message] $message
} -result {1 {rule: the stack node st1 of nokit_xor names C, which is no pin of the cell}}

file delete -force [file join [temporaryDirectory] rule_tests]
cleanupTests
