# Liberty and Verilog writers.

package require tcltest 2
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root char liberty.tcl]
source [file join $root char verilog.tcl]
source [file join $tests_dir lib sta_read.tcl]
source [file join $tests_dir lib sdf.tcl]

set liberty::lef_folder $cases
set scratch [file join [temporaryDirectory] liberty_tests]

# A results folder holding the results and transitions fixtures, with one
# line of the results changed where asked.
proc results_folder {name {index ""} {text ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder srdr_and2_1 tt_025C_1v80]
    set handle [open [file join $::cases srdr_and2_1_tt_025C_1v80.results]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {$index ne ""} {
        lset lines $index $text
    }
    set handle [open [file join $folder srdr_and2_1 tt_025C_1v80 results.txt] w]
    puts $handle [join $lines \n]
    close $handle
    file copy [file join $::cases srdr_and2_1_tt_025C_1v80.transitions] [file join $folder srdr_and2_1 tt_025C_1v80 transitions.txt]
    return $folder
}

# A file of a results folder with a string map applied to every line.
proc map_file {folder name map} {
    set path [file join $folder srdr_and2_1 tt_025C_1v80 $name]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
}

test liberty-1.1 {the library reads in OpenSTA with no warning} -body {
    set output [file join $scratch tt.lib]
    liberty::write tt_025C_1v80 $output [results_folder good] srdr_and2_1
    sta_read $output
} -result {}

test liberty-1.1b {OpenSTA missing from PATH fails the read} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty_path]
    file mkdir $::env(PATH)
} -body {
    catch {sta_read [file join $scratch tt.lib]} message
    set message
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {sta_read: OpenSTA failed: *}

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

test liberty-1.3 {area comes from the LEF size, and the spacer state is the cell's only leakage} -body {
    set handle [open [file join $scratch tt.lib]]
    set text [read $handle]
    close $handle
    list [regexp {area : 19.1808 ;} $text] [regexp {cell_leakage_power : 0.04126\d* ;} $text] \
        [regexp -all {leakage_power \(\)} $text] [regexp -all {timing_type : combinational ;} $text] \
        [regexp -all {timing_type : min_pulse_width ;} $text]
} -result {1 1 0 4 4}

test liberty-1.4 {a spacer state whose output the operating point holds high fails} -body {
    set folder [results_folder lost 417 {leakage A=0/A_N=0/B=0/B_N=0 power=3.5142E-11 X=0.9 X_N=7.5367E-09}]
    catch {liberty::write tt_025C_1v80 [file join $scratch lost.lib] $folder srdr_and2_1} message
    set message
} -match glob -result {*does not rest in its spacer state*X at 0.9 V*}

test liberty-1.4b {a spacer output 0.181 V off its rail fails, 0.179 V off passes} -body {
    set verdicts {}
    foreach level {0.181 0.179} {
        set folder [results_folder edge 417 "leakage A=0/A_N=0/B=0/B_N=0 power=3.5142E-11 X=$level X_N=7.5367E-09"]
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

test liberty-1.7 {a cell without a leakage run in the all-low spacer state fails} -body {
    set folder [results_folder nospacer 417 {leakage A=1/A_N=0/B=0/B_N=0 power=3.5142E-11 X=7.5367E-09 X_N=7.5367E-09}]
    catch {liberty::write tt_025C_1v80 [file join $scratch nospacer.lib] $folder srdr_and2_1} message
    set message
} -result {liberty: srdr_and2_1 has no leakage run in the all-low spacer state}

# Energy tables and max_capacitance

# The first value of an energy table of one arc in a Liberty text.
proc first_value {text related table} {
    set state start
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$state eq "start" && [string match "internal_power () *" $line]} {
            set state group
        } elseif {$state eq "group" && [string match "related_pin : *" $line]} {
            set state [expr {$line eq "related_pin : \"$related\" ;" ? "arc" : "start"}]
        } elseif {$state eq "arc" && [string match "$table (*" $line]} {
            set state table
        } elseif {$state eq "table" && [regexp {^values \("([^,"]+)} $line -> value]} {
            return $value
        }
    }
    error "no $table of $related"
}

# Energies whose firing phase is 1.8 V times the charge given, and whose
# self-reset phase is 27 fJ less 1.62 fJ for the 0.5 fF load.
proc energy_line {charge} {
    return "energy A X A_N=0/B=1/B_N=0 0.01 0.0005 boundary=3E-10 q_fire=$charge qb_fire=0 q_reset=-1.5E-14 qb_reset=0 v_start=0 v_boundary=0 ipwr=0 ipb=0 ipwr_early=0 ipb_early=0 v_peak=1.8 start=5E-11 end=1.05E-9"
}

test liberty-1.8 {rise_power is the firing phase and fall_power the self-reset phase} -body {
    set output [file join $scratch phases.lib]
    liberty::write tt_025C_1v80 $output [results_folder phases 301 [energy_line -1E-14]] srdr_and2_1
    set handle [open $output]
    set text [read $handle]
    close $handle
    list [first_value $text A rise_power] [first_value $text A fall_power]
} -result {0.018 0.02538}

test liberty-1.9 {a firing energy of nothing fails, one just above it passes} -body {
    set verdicts {}
    foreach charge {0 -1E-20} {
        set folder [results_folder zero 301 [energy_line $charge]]
        lappend verdicts [catch {liberty::write tt_025C_1v80 [file join $scratch zero.lib] $folder srdr_and2_1} message]
    }
    list {*}$verdicts [string match {*fire energy of srdr_and2_1 from A to X at slew 0.01, load 0.0005 is 0 fJ, which is not positive*} $message]
} -result {1 0 0}

# The fixture's lines with some replaced by index and a string map applied to
# every line, in a results folder.
proc mapped_folder {name edits map} {
    set folder [results_folder $name]
    set path [file join $folder srdr_and2_1 tt_025C_1v80 results.txt]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    foreach {index text} $edits {
        lset lines $index $text
    }
    set handle [open $path w]
    puts $handle [string map $map [join $lines \n]]
    close $handle
    map_file $folder transitions.txt $map
    return $folder
}

proc liberty_text {folder name} {
    set output [file join $::scratch $name.lib]
    liberty::write tt_025C_1v80 $output $folder srdr_and2_1
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

# In the fixture both outputs give a full pulse up to 5 fF, and line 425 is
# code 01 into 5 fF, where X_N peaks at 1.626 V.
test liberty-1.10 {each output's max_capacitance is its drive limit, and its energy tables end there} -body {
    set text [liberty_text [mapped_folder limit {425 {drive A=0/A_N=1/B=1/B_N=0 0.005 peak_X=0.01 end_X=0 peak_X_N=1.6 end_X_N=0}} {load_X_N=0.005 load_X_N=0.002}] limit]
    list [regexp -all {max_capacitance : 0.015 ;} $text] [regexp -all {max_capacitance : 0.002 ;} $text] \
        [regexp -all {index_2 \("0.0005, 0.002"\)} $text] [regexp -all {index_2 \("0.0005, 0.002, 0.005, 0.015"\)} $text] \
        [regexp -all {index_2 \("0.0005, 0.002, 0.005, 0.015, 0.03"\)} $text]
} -result {1 1 4 4 18}

test liberty-1.10b {an output with a full pulse at its lightest load only has no energy table and fails} -body {
    set folder [mapped_folder light {424 {drive A=0/A_N=1/B=1/B_N=0 0.002 peak_X=0.01 end_X=0 peak_X_N=1.6 end_X_N=0}} {load_X_N=0.005 load_X_N=0.0005}]
    catch {liberty_text $folder light} message
    set message
} -result {liberty: srdr_and2_1 gives a full pulse on X_N only up to 0.0005 pF, so its energy tables would have one load}

test liberty-1.10c {pulse and transition runs made at another load than max_capacitance fail} -body {
    set folder [mapped_folder stale {425 {drive A=0/A_N=1/B=1/B_N=0 0.005 peak_X=0.01 end_X=0 peak_X_N=1.6 end_X_N=0}} {}]
    catch {liberty_text $folder stale} message
    set message
} -match glob -result {results: a pulse run of srdr_and2_1 (A X 40) loads X_N with 0.005 pF, not its max_capacitance 0.002 pF}

# The transitions fixture of the schematic netlist gives A, A_N, B and B_N
# the limits 0.12, 0.35, 0.021 and 0.35 ns.
test liberty-1.10d {each input pin gets its own max_transition from the search} -body {
    set text [liberty_text [results_folder slew] slew]
    lmap {- value} [regexp -all -inline -line {^\s+max_transition : ([0-9.]+) ;} $text] {set value}
} -result {0.12 0.35 0.021 0.35}

test liberty-1.10f {the library names each cell's loop width and the test pulse of the max_transition runs} -body {
    set text [liberty_text [results_folder named] named]
    list [regexp -line {^  /\* Loop width of srdr_and2_1: [0-9]+\.[0-9] ps at half swing\. \*/$} $text] \
        [regexp -line {^  /\* Each max_transition run pulses its inputs [0-9]+ ps wide at half swing, the narrowest loop width above\. \*/$} $text]
} -result {1 1}

test liberty-1.10g {a missing transitions file, a test pulse other than the narrowest loop width, and a limit with no backing run fail} -body {
    set folder [results_folder nofile]
    file delete [file join $folder srdr_and2_1 tt_025C_1v80 transitions.txt]
    set missing [catch {liberty_text $folder nofile} message]
    lappend missing [string match {*transitions.txt: the file is missing} $message]
    set folder [results_folder stale]
    set handle [open [file join $folder srdr_and2_1 tt_025C_1v80 transitions.txt]]
    regexp -line {^test_pulse (\d+) } [read $handle] -> width
    close $handle
    map_file $folder transitions.txt [list "test_pulse $width " "test_pulse [expr {$width - 1}] "]
    catch {liberty_text $folder stale} message
    set stale [string match "*used a test pulse of [expr {$width - 1}] ps, not $width ps*" $message]
    set folder [results_folder unbacked]
    map_file $folder transitions.txt {{limit A_N 0.35} {limit A_N 0.4}}
    catch {liberty_text $folder unbacked} message
    list {*}$missing $stale [string match {*max_transition 0.4 ns of srdr_and2_1 pin A_N has no passing run*} $message]
} -result {1 1 1 1}

test liberty-1.10e {an energy run that does not fire within max_capacitance fails} -body {
    set folder [results_folder unfired 353 {energy A_N X_N A=0/B=1/B_N=0 0.01 0.005 unfired v_peak=1.1}]
    catch {liberty_text $folder unfired} message
    set message
} -result {liberty: the energy run of srdr_and2_1 from A_N to X_N at slew 0.01, load 0.005 does not fire, within the max_capacitance of X_N}

# One cell driving another

# The input pins of the chain case whose slew passes their max_transition in
# OpenSTA, each as {pin limit slew}, with the specification's edges (22.5 ps
# from 20 to 80%) at the primary inputs and 2 fF on the outputs.
proc chain_slews {liberty} {
    file mkdir $::scratch
    set script [file join $::scratch chain.tcl]
    set handle [open $script w]
    puts $handle [list read_liberty $liberty]
    puts $handle [list read_verilog [file join $::cases srdr_and2_1_chain.v]]
    puts $handle "link_design srdr_and2_1_chain"
    puts $handle "set_input_transition 0.0225 \[all_inputs\]"
    puts $handle "set_load 0.002 \[all_outputs\]"
    puts $handle "report_check_types -max_slew -violators -digits 4"
    puts $handle {puts "chain: done"}
    puts $handle exit
    close $handle
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "chain: OpenSTA failed: $output"
    }
    if {![regexp -line {^chain: done$} $output]} {
        error "chain: OpenSTA stopped before the end of its script: $output"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+-[0-9.]+ \(VIOLATED\)$} $line -> pin limit slew]} {
            lappend found [list $pin $limit $slew]
        } elseif {[string match *VIOLATED* $line]} {
            error "chain: cannot read '$line'"
        }
    }
    return $found
}

# Whether signoff/pending lists an item as a miss of our own.
proc listed_miss {item} {
    set handle [open [file join $::root signoff pending]]
    set text [read $handle]
    close $handle
    return [regexp -line "^library:miss:[string map {. \\.} $item]\\s" $text]
}

test chain-1.1 {the chain check finds a slew past a tight max_transition and none under a loose one} -body {
    set handle [open [file join $root views lib skril__tt_025C_1v80.lib]]
    set text [read $handle]
    close $handle
    file mkdir $scratch
    set found {}
    foreach {name limit} {tight 0.001 loose 10} {
        set path [file join $scratch $name.lib]
        set handle [open $path w]
        puts $handle [regsub -all {(\n\s+)max_transition : [0-9.]+ ;} $text "\\1max_transition : $limit ;"]
        close $handle
        lappend found [lsort [lmap violation [chain_slews $path] {lindex $violation 0}]]
    }
    set found
} -result {{first/A first/A_N first/B first/B_N second/A second/A_N second/B second/B_N} {}}

# The library's cells meet only each other. Where the slew of one cell's
# output passes the next cell's max_transition, the miss stands in
# signoff/pending, and the test fails once the row is listed and nothing
# passes the limit any more, so that the row is dropped.
test chain-1.2 {where one srdr_and2_1 drives another, every input slew is within its max_transition at both corners, or the miss is listed} -body {
    set found {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        foreach violation [chain_slews [file join $root views lib skril__$corner.lib]] {
            lappend found [list $corner {*}$violation]
        }
    }
    set listed [listed_miss srdr_and2_1_chain_max_transition]
    if {$listed != ([llength $found] > 0)} {
        error "the miss is [expr {$listed ? {} : {not }}]listed, and the slews past max_transition are: $found"
    }
    puts "chain-1.2: [expr {$listed ? "listed miss, $found" : "no slew past max_transition"}]"
    return consistent
} -result consistent

# Verilog

test verilog-1.1 {a lookup on a grid point is the table's value} -body {
    set table {{0.01 0.02} {0.001 0.002} {{1 2} {3 4}}}
    list [verilog::lookup $table 0.01 0.001] [verilog::lookup $table 0.02 0.002] [verilog::lookup $table 0.01 0.002]
} -result {1.0 4.0 2.0}

test verilog-1.2 {a lookup between points is bilinear, on both axes in their own sense} -body {
    set table {{0.01 0.02} {0.001 0.002} {{1 2} {3 5}}}
    lmap at {{0.015 0.001} {0.01 0.0015} {0.015 0.0015}} {format %.6f [verilog::lookup $table {*}$at]}
} -result {2.000000 1.500000 2.750000}

test verilog-1.3 {specify delays are the tt tables at 22.5 ps and 2 fF, under the arc's sdf_cond} -body {
    set tables [verilog::read_liberty [file join $scratch tt.lib]]
    set rise [verilog::lookup [dict get $tables srdr_and2_1 X A cell_rise] 0.0225 0.002]
    set text [join [verilog::module srdr_and2_1 $tables tt.lib] \n]
    list [regexp -all {\) = \(} $text] [string match [format "*if (B && ~A_N && ~B_N) (A => X) = (%.4f, *" $rise] $text] \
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

test verilog-1.6 {an arc without an sdf_cond fails} -body {
    set tables [verilog::read_liberty [file join $scratch tt.lib]]
    dict unset tables srdr_and2_1 X B sdf_cond
    catch {verilog::module srdr_and2_1 $tables tt.lib} message
    set message
} -match glob -result {*no sdf_cond on the arc of srdr_and2_1 from B to X*}

# SDF back-annotation

proc sdf_of {liberty cell name} {
    set info [cells::get $cell]
    return [sdf::write $liberty $cell [dict get $info inputs] [dict get $info outputs] [file join $::scratch sdf $name]]
}

# A copy of the committed model of srdr_and2_1 with one text replaced.
proc model_with {name from to} {
    set handle [open [file join $::root views verilog srdr_and2_1.v]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "the model has no '$from'"
    }
    set path [file join $::scratch $name.v]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

test sdf-1.1 {the SDF that OpenSTA writes from each corner's Liberty annotates every path of every model} -body {
    set report {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        foreach cell [cells::names] {
            set iopaths [sdf::iopaths [sdf_of [file join $root views lib skril__$corner.lib] $cell $corner]]
            set paths [sdf::specify_paths [file join $root views verilog $cell.v]]
            lappend report $corner $cell [expr {[llength $paths] == [llength [dict get [cells::get $cell] arcs]]}] \
                {*}[sdf::unmatched $iopaths $paths]
        }
    }
    set report
} -result {tt_025C_1v80 srdr_and2_1 1 {} {} tt_025C_1v80 srdr_xor2_1 1 {} {} tt_025C_1v80 srdr_ao21_1 1 {} {} tt_025C_1v80 srdr_stretch_1 1 {} {} ss_100C_1v60 srdr_and2_1 1 {} {} ss_100C_1v60 srdr_xor2_1 1 {} {} ss_100C_1v60 srdr_ao21_1 1 {} {} ss_100C_1v60 srdr_stretch_1 1 {} {}}

test sdf-1.1b {every timing check that OpenSTA writes for the stretcher has its check in the model, and no other} -body {
    set report {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set sdf [sdf::timing_checks [sdf_of [file join $root views lib skril__$corner.lib] srdr_stretch_1 checks_$corner]]
        set model [sdf::specify_checks [file join $root views verilog srdr_stretch_1.v]]
        lappend report [llength $sdf] [lsort $sdf] eq [lsort $model]
    }
    list [lindex $report 0] [expr {[lindex $report 1] eq [lindex $report 3]}] [lindex $report 4] [expr {[lindex $report 5] eq [lindex $report 7]}]
} -result {11 1 11 1}

test sdf-1.1c {a model without one of the stretcher's width checks differs from the SDF} -body {
    set sdf [sdf::timing_checks [sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_stretch_1 checks_missing]]
    set handle [open [file join $root views verilog srdr_stretch_1.v]]
    set text [read $handle]
    close $handle
    set path [file join $scratch stretch_missing.v]
    set handle [open $path w]
    puts $handle [regsub {\n\s*\$width\(negedge A[^\n]*} $text {}]
    close $handle
    set model [sdf::specify_checks $path]
    list [llength $sdf] [llength $model] [expr {[lsort $sdf] eq [lsort $model]}]
} -result {11 10 0}

test sdf-1.2 {unconditional specify paths, as first written, take none of the SDF's conditional IOPATHs} -body {
    set iopaths [sdf::iopaths [sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_and2_1 unconditional]]
    set paths [sdf::specify_paths [file join $cases srdr_and2_1_unconditional.v]]
    lmap list [sdf::unmatched $iopaths $paths] {llength $list}
} -result {4 4}

test sdf-1.3 {a path whose condition differs in one term is not annotated, and its IOPATH lands nowhere} -body {
    set iopaths [sdf::iopaths [sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_and2_1 term]]
    set paths [sdf::specify_paths [model_with term {if (~B && ~A_N)} {if (~B && A_N)}]]
    sdf::unmatched $iopaths $paths
} -result {{{srdr_and2_1 ~B&&A_N B_N X_N}} {{srdr_and2_1 ~B&&~A_N B_N X_N}}}

test sdf-1.4 {a path on other ports is not annotated} -body {
    set iopaths [sdf::iopaths [sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_and2_1 ports]]
    set paths [sdf::specify_paths [model_with ports {(B_N => X_N)} {(B_N => X)}]]
    lmap list [sdf::unmatched $iopaths $paths] {llength $list}
} -result {1 1}

test sdf-1.5 {spacing inside a condition does not matter} -body {
    set iopaths [sdf::iopaths [sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_and2_1 spacing]]
    set paths [sdf::specify_paths [model_with spacing {if (~B && ~A_N)} {if (~B&&~A_N )}]]
    sdf::unmatched $iopaths $paths
} -result {{} {}}

test sdf-1.6 {an SDF cut short, a file that is no SDF, and a missing file fail} -body {
    set sdf [sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_and2_1 cut]
    set handle [open $sdf]
    set text [read $handle]
    close $handle
    set cut [file join $scratch cut.sdf]
    set handle [open $cut w]
    puts $handle [string range $text 0 [expr {[string length $text] / 2}]]
    close $handle
    set messages {}
    foreach path [list $cut [file join $cases srdr_and2_1.lef] /nonexistent/nokit.sdf] {
        catch {sdf::iopaths $path} message
        lappend messages $message
    }
    list [string equal [lindex $messages 0] "sdf: the parentheses of $cut do not balance"] \
        [string match "sdf: *srdr_and2_1.lef is no DELAYFILE" [lindex $messages 1]] \
        [string equal [lindex $messages 2] "sdf: cannot read /nonexistent/nokit.sdf"]
} -result {1 1 1}

test sdf-1.6b {a COND with parentheses of its own is read whole, and an IOPATH after another's COND has none} -body {
    sdf::iopaths [file join $cases parenthesised_cond.sdf]
} -result {{ao_like (A1||A2)&&~B1_N A1 X} {ao_like {} B1 X} {ao_like ~A1 B1_N X_N}}

test sdf-1.7 {a model without a specify block, or with a line we cannot read, fails} -body {
    set messages {}
    foreach path [list [model_with nospecify specify nospecify] [model_with garbled {(A => X)} {(A *> X)}]] {
        catch {sdf::specify_paths $path} message
        lappend messages $message
    }
    lmap message $messages {regexp {has no specify path|cannot read the specify line} $message}
} -result {1 1}

test sdf-1.8 {OpenSTA missing from PATH fails the SDF} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty_path]
    file mkdir $::env(PATH)
} -body {
    catch {sdf_of [file join $root views lib skril__tt_025C_1v80.lib] srdr_and2_1 nosta} message
    set message
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {sdf: OpenSTA failed on srdr_and2_1: *}

file delete -force $scratch [file join [temporaryDirectory] sta_read.tcl]
cleanupTests
