# The power check: its limits, its picks, its readers and OpenSTA's report.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root char power.tcl]

set arcs [file join $cases power_arcs.lib]
set log [file join $cases report_power.txt]

proc scratch {name} {
    set folder [file join [temporaryDirectory] power_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A copy of a case with text replaced.
proc variant {case name map} {
    set handle [open $case]
    set text [read $handle]
    close $handle
    set path [file join [scratch $name] [file tail $case]]
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
    return $path
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string match $pattern $message]
}

# Limits

test limits-1.1 {each figure fails just past its share either way and passes just inside it} -body {
    set found {}
    dict for {name limit} $power::limits {
        set verdicts {}
        foreach ratio [list [expr {1 + $limit + 0.001}] [expr {1 + $limit - 0.001}] [expr {1 - $limit + 0.001}] [expr {1 - $limit - 0.001}]] {
            lappend verdicts [dict get [power::item $name srdr_and2_1 tt_025C_1v80 $ratio 1.0 fJ 1] pass]
        }
        lappend found $name $verdicts
    }
    set found
} -result {rise_power {0 1 1 0} fall_power {0 1 1 0} energy {0 1 1 0} leakage {0 1 1 0} report_power {0 1 1 0} release {0 1 1 0}}

test limits-1.2 {a bench figure of nothing or less fails whatever the model says} -body {
    list [dict get [power::item energy srdr_and2_1 tt_025C_1v80 0.0 0.0 fJ 1] pass] \
        [dict get [power::item energy srdr_and2_1 tt_025C_1v80 -1.0 -1.0 fJ 1] pass]
} -result {0 0}

# Liberty

test liberty-1.1 {the costliest arc is picked, whichever pin comes first and whichever arc costs more} -body {
    set picked [list [lindex [power::costliest $arcs srdr_and2_1 0.0225 0.002] 0]]
    set dearer [variant $arcs dearer {"0.030, 0.030" "0.050, 0.050"}]
    lappend picked [lindex [power::costliest $dearer srdr_and2_1 0.0225 0.002] 0]
    set handle [open $arcs]
    set text [read $handle]
    close $handle
    set x [string first {    pin ("X") } $text]
    set x_n [string first {    pin ("X_N") } $text]
    set end [string last "  \}\n\}" $text]
    set swapped [string cat [string range $text 0 [expr {$x - 1}]] [string range $text $x_n [expr {$end - 1}]] \
        [string range $text $x [expr {$x_n - 1}]] [string range $text $end end]]
    foreach {name body} [list reordered $swapped reordered_dearer [string map {"0.030, 0.030" "0.050, 0.050"} $swapped]] {
        set path [file join [scratch $name] power_arcs.lib]
        set handle [open $path w]
        puts -nonewline $handle $body
        close $handle
        lappend picked [lindex [power::costliest $path srdr_and2_1 0.0225 0.002] 0]
    }
    set picked
} -result {A A_N A A_N}

test liberty-1.2 {the energies are read in J, rise and fall apart} -body {
    lassign [power::costliest $arcs srdr_and2_1 0.0225 0.002] related output rise fall
    list $related $output [format %.1f [expr {$rise * 1e15}]] [format %.1f [expr {$fall * 1e15}]]
} -result {A X 26.0 37.0}

test liberty-1.3 {a table without its own index fails} -body {
    set path [variant $arcs noindex [list "          index_1 (\"0.01, 0.025\") ;\n" ""]]
    fails {power::costliest $path srdr_and2_1 0.0225 0.002} {*gives no index of its own*}
} -result 1

test liberty-1.4 {a cell with no internal power, or a missing Liberty, fails} -body {
    list [fails {power::costliest [variant $arcs other {{cell ("srdr_and2_1")} {cell ("other")}}] srdr_and2_1 0.0225 0.002} {*no internal_power tables*}] \
        [fails {power::costliest /nonexistent/nokit.lib srdr_and2_1 0.0225 0.002} {*cannot read the Liberty*}]
} -result {1 1}

test leakage-1.1 {cell_leakage_power is read in W} -body {
    format %.3g [power::leakage $arcs srdr_and2_1]
} -result 3.5e-11

test leakage-1.2 {a missing, garbled or differently scaled leakage fails} -body {
    list [fails {power::leakage [variant $arcs none {"cell_leakage_power : 0.035 ;" ""}] srdr_and2_1} {*no cell_leakage_power*}] \
        [fails {power::leakage [variant $arcs garbled {"0.035 ;" "0.0.35 ;"}] srdr_and2_1} {*is '0.0.35'*}] \
        [fails {power::leakage [variant $arcs unit {"1nW" "1pW"}] srdr_and2_1} {*does not give leakage in nW*}]
} -result {1 1 1}

# Bench figures

test values-1.1 {signoff's values are read by row and corner} -body {
    set path [variant [file join $cases power_values.csv] good {}]
    set values [power::values $path]
    list [power::figure $values srdr_and2_1 energy_fj tt_025C_1v80] [power::figure $values srdr_and2_1 leak_pw ss_100C_1v60]
} -result {69.16 41.44}

test values-1.2 {a missing file, another header, a garbled value, a short line or a missing figure fails} -body {
    set csv [file join $cases power_values.csv]
    list [fails {power::values /nonexistent/values.csv} {*cannot read*run signoff first*}] \
        [fails {power::values [variant $csv header {row,where row,corner}]} {*does not start with signoff's header*}] \
        [fails {power::values [variant $csv garbled {69.16 69.1.6}]} {*srdr_and2_1_energy_fj at tt_025C_1v80 as '69.1.6'*}] \
        [fails {power::values [variant $csv short {",layout" ""}]} {*has 4 fields, not 5*}] \
        [fails {power::figure [power::values $csv] srdr_and2_1 power_uw ss_100C_1v60} {*no srdr_and2_1_power_uw at ss_100C_1v60*}]
} -result {1 1 1 1 1}

# OpenSTA

# Hand calculation for power_arcs.lib with the bench's activity: over 22
# evaluations of 2 ns, X pulses 5 times and X_N 17, so X switches 10/44
# times a ns and X_N 34/44. Their internal power is 31.5 fJ times 0.22727 GHz
# and 29 fJ times 0.77273 GHz, 7.1591 and 22.4091 uW. Half of 2 fF times
# 1.8 V squared at 1 GHz is 3.24 uW of switching power, and 35 pW leak.
test sta-1.1 {OpenSTA's report_power with the bench's activity is the hand calculation} -body {
    set params [dict create t_period 2e-9 c_load 2e-15 t_edge 30e-12 w_in 150e-12]
    set total [power::report_power $arcs srdr_and2_1 $params [scratch sta]]
    expr {abs($total / 32.808217e-6 - 1) < 0.001}
} -result 1

test sta-1.2 {the Total row of a whole report is read} -body {
    power::total_power $log
} -result 3.040573e-05

test sta-1.3 {a missing log, a report cut short, a garbled or a doubled Total row fails} -body {
    list [fails {power::total_power /nonexistent/sta.log} {*no OpenSTA log*}] \
        [fails {power::total_power [variant $log cut {"power script end" ""}]} {*stopped short*}] \
        [fails {power::total_power [variant $log garbled {"3.040573e-05 100.0%" "3.04O573e-05 100.0%"}]} {*cannot read the Total row*}] \
        [fails {power::total_power [variant $log doubled {"power script end" "Total 1 2 3 4 100.0%\npower script end"}]} {*2 Total rows*}]
} -result {1 1 1 1}

test sta-1.4 {OpenSTA missing from PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [scratch empty_path]
} -body {
    set params [dict create t_period 2e-9 c_load 2e-15 t_edge 30e-12 w_in 150e-12]
    fails {power::report_power $arcs srdr_and2_1 $params [scratch nosta]} {*sta failed on srdr_and2_1*}
} -cleanup {
    set ::env(PATH) $saved
} -result 1

# Verdicts against the pending list

test report-1.1 {a listed miss passes, an unlisted miss fails, and a listed row that passes fails} -body {
    set items [list \
        [power::item leakage srdr_and2_1 tt_025C_1v80 2.0 1.0 pW 1] \
        [power::item leakage srdr_and2_1 ss_100C_1v60 2.0 1.0 pW 1] \
        [power::item energy srdr_and2_1 tt_025C_1v80 1.0 1.0 fJ 1] \
        [power::item energy srdr_and2_1 ss_100C_1v60 1.0 1.0 fJ 1]]
    set listed [dict create power/srdr_and2_1/tt_025C_1v80/leakage "a reason" power/srdr_and2_1/tt_025C_1v80/energy "a reason"]
    power::report $items $listed
} -result 2

test report-1.2 {library:miss rows of the pending list are read by item} -body {
    dict keys [power::listed [file join $cases power_pending]]
} -result {power/srdr_and2_1/tt_025C_1v80/leakage}

test report-1.3 {a missing pending list fails} -body {
    fails {power::listed /nonexistent/pending} {*cannot read the pending list*}
} -result 1

# The chain bench's calibration stage

# signoff's values with the chain's check at ratio times the pulse bench's
# code 11, or without the named rows.
proc chain_values {name ratio {without {}}} {
    set rows [dict create srdr_and2_1_energy_code11_fj 66.0 srdr_and2_1_chain_check_fj [expr {66.0 * $ratio}]]
    set lines [list row,where,value,unit,netlist]
    dict for {row value} $rows {
        if {[lsearch -exact $without $row] < 0} {
            lappend lines "$row,tt_025C_1v80,$value,,layout"
        }
    }
    set path [file join [scratch $name] values.csv]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [power::values $path]
}

test chain-1.1 {the calibration stage fails just past 5% of code 11 either way and passes just inside it} -body {
    lmap ratio {1.051 1.049 0.951 0.949} {
        dict get [power::chain_check [chain_values ratio $ratio] srdr_and2_1 tt_025C_1v80] pass
    }
} -result {0 1 1 0}

test chain-1.2 {the item is named for the typical corner and compares the chain's figure with code 11's} -body {
    set item [power::chain_check [chain_values named 1.02] srdr_and2_1 tt_025C_1v80]
    list [dict get $item name] [format %.2f [dict get $item model]] [format %.2f [dict get $item bench]] [dict get $item limit]
} -result {srdr_and2_1/tt_025C_1v80/chain_check 67.32 66.00 0.05}

test chain-1.3 {a missing figure on either side fails} -body {
    list [fails {power::chain_check [chain_values nochain 1.0 srdr_and2_1_chain_check_fj] srdr_and2_1 tt_025C_1v80} {*no srdr_and2_1_chain_check_fj at tt_025C_1v80*}] \
        [fails {power::chain_check [chain_values nocode 1.0 srdr_and2_1_energy_code11_fj] srdr_and2_1 tt_025C_1v80} {*no srdr_and2_1_energy_code11_fj at tt_025C_1v80*}]
} -result {1 1}

file delete -force [file join [temporaryDirectory] power_tests]
# The stretcher

set stretch_lib [file join $cases stretch_power.lib]

proc stretch_values {energy leak release} {
    set values [dict create]
    dict set values srdr_stretch_1_energy_fj tt_025C_1v80 $energy
    dict set values srdr_stretch_1_leak_pw tt_025C_1v80 $leak
    dict set values srdr_stretch_1_release_d_ps tt_025C_1v80 $release
    return $values
}

test stretch-1.1 {the set from A, the release from D, their falls and the load's C V2 against energy_fj, and D's delay against release_d_ps} -body {
    # 20 + 30 + 5 + 15.3 fJ, D's fall read at the bench's 22.5 ps slew
    # between 15 fJ at 10 ps and 25 fJ at 350 ps, + 2 fF * 1.8 V * 1.8 V
    # = 76.85 fJ; 0.05 nW; 200 ps
    set items [power::stretch_check srdr_stretch_1 tt_025C_1v80 $stretch_lib [stretch_values 76.85 50 200]]
    lmap item $items {list [dict get $item name] [format %.2f [dict get $item model]] [dict get $item pass]}
} -result {{srdr_stretch_1/tt_025C_1v80/energy 76.85 1} {srdr_stretch_1/tt_025C_1v80/leakage 50.00 1} {srdr_stretch_1/tt_025C_1v80/release 200.00 1}}

test stretch-1.2 {D_N's larger release energy and slower delay are not taken for D's} -body {
    set items [power::stretch_check srdr_stretch_1 tt_025C_1v80 $stretch_lib [stretch_values 86.85 50 250]]
    lmap item $items {dict get $item pass}
} -result {0 1 0}

test stretch-1.3 {a Liberty without D's clear delay fails} -body {
    set path [variant $stretch_lib nodelay {cell_fall cell_fell}]
    fails {power::stretch_check srdr_stretch_1 tt_025C_1v80 $path [stretch_values 76.85 50 200]} {*no cell_fall table related to D}
} -result 1

test stretch-1.4 {a bench without release_d_ps fails} -body {
    set values [stretch_values 76.85 50 200]
    dict unset values srdr_stretch_1_release_d_ps
    fails {power::stretch_check srdr_stretch_1 tt_025C_1v80 $stretch_lib $values} {*no srdr_stretch_1_release_d_ps at tt_025C_1v80}
} -result 1

test stretch-1.5 {a Liberty without D's own fall energy fails} -body {
    set path [variant $stretch_lib nofall {"0.015, 0.025" "0.015"}]
    fails {power::stretch_check srdr_stretch_1 tt_025C_1v80 $path [stretch_values 76.85 50 200]} {*is not one row over its slews}
} -result 1

cleanupTests
