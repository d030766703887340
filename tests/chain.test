# The chain bench: its Liberty reader, its side code, its deck and its
# figures, on waveforms with known answers.

package require tcltest 2
namespace import ::tcltest::*
set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv

set cases [file join $tests_dir cases]
source [file join $root benches chain.tcl]
source [file join $tests_dir lib waves.tcl]

set cell srdr_and2_1
set params {vdd 1.8 w_in 150e-12 t_edge 30e-12 t_period 2e-9 c_load 2e-15 glitch_amp 0.5
            glitch_w 200e-12 glitch_edge 50e-12 hold_t 10e-6 hold_level 0.1}
set liberty [file join $cases chain_pins.lib]
set cdl [file join $root views cdl srdr_and2_1.cdl]

proc scratch {name} {
    set folder [file join [temporaryDirectory] chain_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string match $pattern $message]
}

proc limit {row key} {
    set text ""
    foreach name {skril.toml skril.cells.toml} {
        set handle [open [file join $::root signoff $name]]
        append text [read $handle]
        close $handle
    }
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"$" $block] && [regexp -line "^$key = (\\S+)$" $block -> value]} {
            return $value
        }
    }
    error "no $key for $row in our configuration"
}

# A Liberty made from the case by string replacements.
proc changed_liberty {name map} {
    set handle [open $::liberty]
    set text [read $handle]
    close $handle
    set path [file join [scratch $name] chain.lib]
    set handle [open $path w]
    puts $handle [string map $map $text]
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every file the chain deck writes, for a chain whose stages each fire delay
# after their input at half swing and draw their energy in the 200 ps after
# 100 ps past it. changes holds a stage's figures by run/rail/stage: peak and
# rest (V, rest held from the fall to the end of the slot), edge (20 to 80%
# rise, s), width at half swing, energy (J), delay (s) and fires. Once a
# stage does not fire, none after it does.
proc chain_files {folder {changes {}} {check 66e-15}} {
    set vdd 1.8
    set time [chain::timing $::params]
    set slot [dict get $time slot]
    set ramp [dict get $time ramp]
    foreach {run wire} $chain::runs {
        set columns [dict create]
        foreach column [chain::columns $::cell] {
            dict set columns $column {0.0 0}
        }
        set index 0
        foreach {rail input} {x a_in x_n a_n_in} {
            set offset [expr {$index * $slot}]
            set begin [expr {$offset + [dict get $time input]}]
            dict lappend columns v($input) $begin 0 [expr {$begin + $ramp}] $vdd \
                [expr {$begin + 150e-12}] $vdd [expr {$begin + 150e-12 + $ramp}] 0
            set start [expr {$begin + $ramp / 2}]
            set firing 1
            for {set stage 1} {$stage <= 5} {incr stage} {
                set figure [dict create peak $vdd rest 0 edge 40e-12 width [expr {(200 + 50 * $stage) * 1e-12}] \
                    energy 100e-15 delay 150e-12 fires 1]
                if {[dict exists $changes $run/$rail/$stage]} {
                    set figure [dict merge $figure [dict get $changes $run/$rail/$stage]]
                }
                set current [expr {-[dict get $figure energy] / ($vdd * 200e-12)}]
                dict lappend columns vpwr$stage#branch [expr {$start + 100e-12}] 0 [expr {$start + 100e-12 + 1e-15}] $current \
                    [expr {$start + 300e-12}] $current [expr {$start + 300e-12 + 1e-15}] 0
                if {!$firing || ![dict get $figure fires]} {
                    set firing 0
                    continue
                }
                set slope [expr {0.6 * $vdd / [dict get $figure edge]}]
                set half [expr {$start + [dict get $figure delay]}]
                set rise [expr {$half - $vdd / 2 / $slope}]
                set fall [expr {$half + [dict get $figure width]}]
                set peak [dict get $figure peak]
                set rest [dict get $figure rest]
                dict lappend columns v($rail$stage) $rise 0 [expr {$rise + $peak / $slope}] $peak \
                    [expr {$fall - 10e-12}] $peak [expr {$fall + 10e-12}] $rest \
                    [expr {$offset + $slot - 20e-12}] $rest [expr {$offset + $slot - 10e-12}] 0
                set start $half
            }
            incr index
        }
        waves::write [file join $folder $run] $columns [expr {2 * $slot}]
    }
    set current [expr {-$check / (1.8 * 200e-12)}]
    waves::write [file join $folder check] [dict create v(check_x) {0.0 0} v(check_x_n) {0.0 0} \
        vpwr_check#branch [list 0.0 0 100e-12 0 100.001e-12 $current 300e-12 $current 300.001e-12 0]] 2e-9
}

proc figures_of {name {changes {}}} {
    set folder [scratch $name]
    chain_files $folder $changes
    return [chain::figures $::cell [chain::liberty $::liberty $::cell] $::params $folder]
}

proc pick {figures names} {
    lmap name $names {format %.2f [dict get $figures $name]}
}

proc ngspice_run {folder deck} {
    set path [file join $folder run.spice]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed: $output"
    }
    return $output
}

# Liberty reader

test liberty-1.1 {each pin's capacitance and max_transition come from the named cell only} -body {
    dict map {pin values} [dict remove [chain::liberty $liberty $cell] ""] {
        lmap name {capacitance max_transition} {
            expr {[dict exists $values $name] ? [dict get $values $name] : "-"}
        }
    }
} -result {A {0.0025 0.06} A_N {0.001 0.08} B {0.0027 0.06} B_N {0.00095 0.06} X {- -} X_N {- -}}

test liberty-1.2 {a Liberty that is missing or gives a garbled or zero value fails} -body {
    list [fails {chain::liberty /nonexistent/nokit.lib $cell} {*cannot read the Liberty /nonexistent/nokit.lib}] \
        [fails {chain::liberty [changed_liberty garbled {{capacitance : 0.001 ;} {capacitance : 0.00l ;}}] $cell} {*capacitance of srdr_and2_1 pin A_N in * is '0.00l'}] \
        [fails {chain::liberty [changed_liberty zero {{max_transition : 0.08 ;} {max_transition : 0 ;}}] $cell} {*max_transition of srdr_and2_1 pin A_N in * is '0'}]
} -result {1 1 1}

test liberty-1.3 {a Liberty without the driven pin's max_transition fails the figures, and one without its capacitance fails the deck} -body {
    set folder [scratch lacking_runs]
    chain_files $folder
    set lacking [chain::liberty [changed_liberty lacking {{max_transition : 0.08 ;} {}}] $cell]
    set no_load [chain::liberty [changed_liberty no_load {{capacitance : 0.0025 ;} {}}] $cell]
    list [fails {chain::figures $cell $lacking $params $folder} {*gives no max_transition of srdr_and2_1 pin A_N}] \
        [fails {chain::write $cell $no_load $params /nonexistent/header.spice $cdl [file join $folder chain.spice]} {*gives no capacitance of srdr_and2_1 pin A}]
} -result {1 1}

# Side code

test side-1.1 {srdr_and2_1 holds B high, so that X follows A and X_N follows A_N} -body {
    chain::side $cell
} -result {B 1 B_N 0}

test side-1.2 {an xor-shaped and an ao21-shaped cell get their own side codes, and a cell that ignores its first pair fails} -setup {
    set saved $cells::cells
    dict set cells::cells chain_xor {
        inputs {A A_N B B_N} outputs {X X_N} pairs {{A A_N} {B B_N}}
        functions {X {A & B_N | A_N & B} X_N {A & B | A_N & B_N}}
    }
    dict set cells::cells chain_ao21 {
        inputs {A1 A1_N A2 A2_N B1 B1_N} outputs {X X_N} pairs {{A1 A1_N} {A2 A2_N} {B1 B1_N}}
        functions {X {B1 | A1 & A2} X_N {B1_N & (A1_N | A2_N)}}
    }
    dict set cells::cells chain_buffer {
        inputs {A A_N B B_N} outputs {X X_N} pairs {{A A_N} {B B_N}}
        functions {X {B} X_N {B_N}}
    }
} -body {
    list [chain::side chain_xor] [chain::side chain_ao21] \
        [fails {chain::side chain_buffer} {*no side code of chain_buffer lets X follow A and X_N follow A_N}]
} -cleanup {
    set cells::cells $saved
} -result {{B 0 B_N 1} {A2 1 A2_N 0 B1 0 B1_N 1} 1}

# Deck

test deck-1.1 {five stages on their own supplies, chained rail to rail, with the next input's pins on the last} -body {
    set deck [file join [scratch deck] chain.spice]
    chain::write $cell [chain::liberty $liberty $cell] $params /nonexistent/header.spice $cdl $deck
    set text [read_text $deck]
    list [string match "* written by benches/chain.tcl" [lindex [split $text \n] 0]] \
        [regexp -all -line {^vpwr[1-5] vpwr[1-5] 0 \{vdd\}$} $text] \
        [regexp -line {^xstage1 a_in a_n_in b b_n vgnd vgnd vpwr1 vpwr1 x1 x_n1 srdr_and2_1$} $text] \
        [regexp -line {^xstage2 x1 x_n1 b b_n vgnd vgnd vpwr2 vpwr2 x2 x_n2 srdr_and2_1$} $text] \
        [regexp -line {^xstage5 x4 x_n4 b b_n vgnd vgnd vpwr5 vpwr5 x5 x_n5 srdr_and2_1$} $text] \
        [regexp -all -line {^cwire_x(_n)?[1-5] x(_n)?[1-5] 0 0$} $text] \
        [regexp -line {^cpin_x5 x5 0 2.5e-15$} $text] [regexp -line {^cpin_x_n5 x_n5 0 1e-15$} $text] \
        [regexp -line {^xcheck check_a check_a_n check_b check_b_n vgnd vgnd vpwr_check vpwr_check check_x check_x_n srdr_and2_1$} $text] \
        [regexp -all -line {^ccheck_x(_n)? check_x(_n)? 0 \{c_load\}$} $text]
} -result {1 5 1 1 1 10 1 1 1 2}

# With the test's parameters the slot is 4.25625 ns: stage 1's input starts
# 300 ps after the side input, and the side input falls 100 ps after the
# latest end of a period, four stages of 400 ps after stage 1's.
test deck-1.2 {the true rail then the complement rail a slot later, under a side pulse that spans each} -body {
    set deck [file join [scratch deck] chain.spice]
    chain::write $cell [chain::liberty $liberty $cell] $params /nonexistent/header.spice $cdl $deck
    set text [read_text $deck]
    set time [chain::timing $params]
    list [format %.5f [expr {[dict get $time slot] * 1e9}]] \
        [regexp -inline -line {^va_in .*$} $text] [regexp -inline -line {^va_n_in .*$} $text] \
        [regexp -inline -line {^vb .*$} $text] [regexp -inline -line {^vb_n .*$} $text] \
        [expr {[dict get $time fall] > [dict get $time last] && [dict get $time side] < [dict get $time input]}]
} -result {4.25625 {{va_in a_in 0 pwl(0 0 4e-10 0 4.375e-10 1.8 5.5e-10 1.8 5.875e-10 0)}} {{va_n_in a_n_in 0 pwl(0 0 4.65625e-09 0 4.69375e-09 1.8 4.80625e-09 1.8 4.84375e-09 0)}} {{vb b 0 pwl(0 0 1e-10 0 1.375e-10 1.8 4.11875e-09 1.8 4.15625e-09 0 4.35625e-09 0 4.39375e-09 1.8 8.375e-09 1.8 8.4125e-09 0)}} {{vb_n b_n 0 pwl(0 0 1 0)}} 1}

test deck-1.3 {the wire run loads every rail, and the check run idles the chain and pulses code 11 alone} -body {
    set deck [file join [scratch deck] chain.spice]
    chain::write $cell [chain::liberty $liberty $cell] $params /nonexistent/header.spice $cdl $deck
    set text [read_text $deck]
    set wire [lindex [regexp -inline {\* wire\n(.*?)\ntran} $text] 1]
    set check [lindex [regexp -inline {\* check\n(.*?)\ntran} $text] 1]
    list [regexp -all -line {^alter cwire_x(_n)?[1-5] = 1.25e-14$} $wire] [split $check \n] \
        [regexp -all -line {^wrdata (bare|wire|check) } $text]
} -result {10 {{alter @va_in[pwl] = [ 0 0 1 0 ]} {alter @va_n_in[pwl] = [ 0 0 1 0 ]} {alter @vb[pwl] = [ 0 0 1 0 ]} {alter @vb_n[pwl] = [ 0 0 1 0 ]} {alter @vcheck_a[pwl] = [ 0 0 1e-10 0 1.375e-10 1.8 2.5e-10 1.8 2.875e-10 0 ]} {alter @vcheck_b[pwl] = [ 0 0 1e-10 0 1.375e-10 1.8 2.5e-10 1.8 2.875e-10 0 ]}} 3}

# Slew

test slew-1.1 {the slew measure gives an ngspice PWL ramp's 20 to 80% time within 1 ps} -body {
    set found {}
    foreach slew {30e-12 120e-12} {
        set folder [scratch ramp]
        set ramp [expr {$slew / 0.6}]
        ngspice_run $folder [string map [list @OUT@ [file join $folder ramp] @END@ [expr {100e-12 + $ramp}]] [join {
            "* known ramp"
            "va a 0 pwl(0 0 100p 0 @END@ 1.8 1n 1.8)"
            "ra a 0 1k"
            ".control"
            "set wr_singlescale"
            "set wr_vecnames"
            "tran 2p 1n"
            "wrdata @OUT@ v(a)"
            ".endc"
            ".end"} \n]]
        set data [pulse::read [file join $folder ramp] v(a) 1e-9]
        lappend found [expr {abs([chain::slew [dict get $data time] [dict get $data v(a)] 1.8 0 1e-9 2e-9] - $slew) < 1e-12}]
    }
    set found
} -result {1 1}

test slew-1.2 {a bump short of 80% is passed over, and a rail that never reaches 80% gives the period} -body {
    set times {0 100e-12 120e-12 140e-12 300e-12 360e-12 1e-9}
    set bump {0 0 0.72 0 0 1.8 1.8}
    set short {0 0 1.4 1.4 0 0 0}
    list [format %.1f [expr {[chain::slew $times $bump 1.8 0 1e-9 2e-9] * 1e12}]] \
        [format %.1f [expr {[chain::slew $times $short 1.8 0 1e-9 2e-9] * 1e12}]]
} -result {36.0 2000.0}

# Figures

test figures-1.1 {a chain of equal stages gives each stage's figures and the worst of them} -body {
    pick [figures_of ideal] {chain_peak_pct chain_rest_pct chain_slew_margin_ps chain_slew_ps chain_energy_ratio
        chain_growth_ps chain_check_fj chain_bare_stage3_x_width_ps chain_wire_stage5_x_n_energy_fj
        chain_bare_stage2_x_n_slew_ps chain_wire_stage4_x_peak_pct}
} -result {100.00 0.00 20.00 40.00 1.00 50.00 66.00 350.00 100.00 40.00 100.00}

test figures-1.2 {just past each gated limit fails the row and just inside meets it} -body {
    set found {}
    foreach level {0.899 0.901} {
        set value [dict get [figures_of peak [dict create bare/x_n/3 [list peak [expr {$level * 1.8}]]]] chain_peak_pct]
        lappend found [format %.1f $value] [expr {$value < [limit srdr_and2_1_chain_peak_pct min]}]
    }
    foreach level {0.105 0.095} {
        set value [dict get [figures_of rest [dict create wire/x/4 [list rest [expr {$level * 1.8}]]]] chain_rest_pct]
        lappend found [format %.1f $value] [expr {$value > [limit srdr_and2_1_chain_rest_pct max]}]
    }
    foreach edge {60.5e-12 59.5e-12} {
        set value [dict get [figures_of margin [dict create wire/x/2 [list edge $edge]]] chain_slew_margin_ps]
        lappend found [format %.1f $value] [expr {$value < [limit srdr_and2_1_chain_slew_margin_ps min]}]
    }
    foreach energy {115.1e-15 114.9e-15} {
        set value [dict get [figures_of ratio [dict create bare/x_n/5 [list energy $energy]]] chain_energy_ratio]
        lappend found [format %.3f $value] [expr {$value > [limit srdr_and2_1_chain_energy_ratio max]}]
    }
    set found
} -result {89.9 1 90.1 0 10.5 1 9.5 0 -0.5 1 0.5 0 1.151 1 1.149 0}

test figures-1.3 {the worst peak, rest, ratio and growth are kept, whichever stage, rail or run has them} -body {
    set found {}
    foreach {low high} {1.65 1.70 1.70 1.65} {
        lappend found [pick [figures_of peaks [dict create bare/x/2 [list peak $low] bare/x/4 [list peak $high]]] chain_peak_pct]
    }
    foreach {first last} {0.10 0.15 0.15 0.10} {
        lappend found [pick [figures_of rests [dict create bare/x_n/1 [list rest $first] wire/x/5 [list rest $last]]] chain_rest_pct]
    }
    foreach {first last} {130e-15 120e-15 120e-15 130e-15} {
        lappend found [pick [figures_of ratios [dict create bare/x/2 [list energy $first] wire/x_n/5 [list energy $last]]] chain_energy_ratio]
    }
    foreach {first last} {400e-12 520e-12 370e-12 550e-12} {
        lappend found [pick [figures_of growth [dict create bare/x/2 [list width $first] wire/x_n/5 [list width $last]]] chain_growth_ps]
    }
    set found
} -result {91.67 91.67 8.33 8.33 1.30 1.30 150.00 150.00}

# An edge of 50 ps at an A input leaves 10 ps of A's 60, and one of 75 ps at
# an A_N input 5 ps of A_N's 80. Swapped, A's margin is -15 ps.
test figures-1.4 {the slew margin takes each input's own max_transition, and the last stage's slew gates nothing} -body {
    set found {}
    foreach {first last} {50e-12 75e-12 75e-12 50e-12} {
        lappend found [pick [figures_of margins [dict create bare/x/1 [list edge $first] wire/x_n/4 [list edge $last]]] {chain_slew_margin_ps chain_slew_ps}]
    }
    set figures [figures_of last [dict create bare/x/5 {edge 200e-12}]]
    lappend found [pick $figures {chain_slew_margin_ps chain_slew_ps chain_bare_stage5_x_slew_ps}]
} -result {{5.00 75.00} {-15.00 75.00} {20.00 40.00 200.00}}

test figures-1.5 {a stage that never fires gives failing numbers for it and the stages after it} -body {
    set figures [figures_of silent [dict create wire/x_n/3 {fires 0}]]
    list [pick $figures {chain_peak_pct chain_slew_margin_ps chain_wire_stage3_x_n_width_ps chain_wire_stage5_x_n_slew_ps}] \
        [expr {[dict get $figures chain_peak_pct] < [limit srdr_and2_1_chain_peak_pct min]}] \
        [expr {[dict get $figures chain_slew_margin_ps] < [limit srdr_and2_1_chain_slew_margin_ps min]}]
} -result {{0.00 -1920.00 0.00 2000.00} 1 1}

# Stages 600 ps apart put the fourth and fifth stage's periods past the
# slot's 4.02 ns, into the next evaluation's time.
test figures-1.6 {a period that runs past its slot counts as not resting} -body {
    set changes {}
    foreach stage {1 2 3 4 5} {
        dict set changes bare/x/$stage {delay 600e-12}
    }
    set figures [figures_of late $changes]
    pick $figures {chain_rest_pct chain_bare_stage3_x_rest_pct chain_bare_stage4_x_rest_pct chain_wire_stage5_x_rest_pct}
} -result {100.00 0.00 100.00 0.00}

test figures-1.7 {a run file that is missing, garbled or short fails} -body {
    set pins [chain::liberty $liberty $cell]
    set folder [scratch broken]
    chain_files $folder
    file delete [file join $folder bare]
    set missing [fails {chain::figures $cell $pins $params $folder} {*bare: the file is missing}]
    chain_files $folder
    set path [file join $folder wire]
    set lines [split [string trimright [read_text $path] \n] \n]
    set handle [open $path w]
    puts $handle [join [lreplace $lines 2 2 [string map {e- x-} [lindex $lines 2]]] \n]
    close $handle
    set garbled [fails {chain::figures $cell $pins $params $folder} {*wire: line 3: * is no number}]
    chain_files $folder
    set path [file join $folder check]
    set lines [split [string trimright [read_text $path] \n] \n]
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 end-1] \n]
    close $handle
    list $missing $garbled [fails {chain::figures $cell $pins $params $folder} {*check: the run ends at *}]
} -result {1 1 1}

test figures-1.8 {a first stage that draws nothing fails rather than giving a ratio} -body {
    fails {figures_of dead [dict create wire/x/1 {energy 0}]} {*first stage of the wire run draws no energy in its x evaluation}
} -result 1

# Run as signoff runs it

proc environment {folder corner} {
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=/nonexistent/header.spice SIGNOFF_NETLIST=$::cdl SIGNOFF_CORNER=$corner]
    dict for {name value} $::params {
        lappend environment SIGNOFF_[string toupper $name]=$value
    }
    return $environment
}

test post-1.1 {without its variables it exits 2 and names the missing one, and a missing Liberty exits 1} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root benches chain.tcl] $cell 2>@1} output]
    set first [list $status [string match "*SIGNOFF_DIR is not set*" $output]]
    set status [catch {exec env {*}[environment [scratch post] nokit_corner] tclsh [file join $root benches chain.tcl] $cell 2>@1} output]
    list {*}$first $status [string match "*cannot read the Liberty *skril__nokit_corner.lib*" $output]
} -result {1 1 1 1}

test post-1.2 {an ngspice run that fails exits 1 and names its log} -body {
    set folder [scratch failed]
    set status [catch {exec env {*}[environment $folder tt_025C_1v80] tclsh [file join $root benches chain.tcl] $cell 2>@1} output]
    list $status [string match "*chain: *see $folder/chain.log*" $output]
} -result {1 1}

file delete -force [file join [temporaryDirectory] chain_tests]
cleanupTests
