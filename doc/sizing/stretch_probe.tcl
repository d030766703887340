# Sizing probes of the stretcher. A probe resizes devices of the extracted
# srdr_stretch_1, found by type, gate and one channel terminal, with their
# junction areas and perimeters scaled to the new width, and measures at
# one corner what the sizing turns on: the recovery of D, the narrowest D
# and A pulses, the set and release delays into 2 fF and their supply energy.
#
#   tclsh doc/sizing/stretch_probe.tcl STEP CORNER [EXTRACTED]

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char stretch.tcl]

namespace eval stretch_probe {
    # Each step is a list of {type gate terminal width} edits of the drawn
    # cell. Widths in um.
    variable steps {
        drawn {}
        nor_top {{p rst n1 1.26} {p D_N n1 0.64} {p D clrb 0.64}}
        release {{p rst n1 1.26} {p D_N n1 0.64} {p D clrb 0.64} {n D clrb 0.64} {n D_N clrb 0.64} {p clrb xb 1.26}}
        arm_nand {{p rst n1 1.26} {p D_N n1 0.64} {p D clrb 0.64} {n D clrb 0.64} {n D_N clrb 0.64} {p clrb xb 1.26}
            {n arm armb 0.64} {n clrb b1 0.64}}
        nor_wide {{p rst n1 1.26} {p D_N n1 0.84} {p D clrb 0.84} {n D clrb 0.64} {n D_N clrb 0.64} {p clrb xb 1.26}}
        pull_up_narrow {{p rst n1 1.26} {p D_N n1 0.64} {p D clrb 0.64} {n D clrb 0.64} {n D_N clrb 0.64} {p clrb xb 0.84}}
        nor_wide_pull_up_narrow {{p rst n1 1.26} {p D_N n1 0.84} {p D clrb 0.84} {n D clrb 0.64} {n D_N clrb 0.64} {p clrb xb 0.84}}
        nor_widest {{p rst n1 1.68} {p D_N n1 1.05} {p D clrb 1.05} {n D clrb 0.64} {n D_N clrb 0.64} {p clrb xb 1.05}}
        set_wide {{n A xb 0.84} {n arm s2 0.84} {n clrb s1 0.84}}
        set_wide_feedback {{n A xb 0.84} {n arm s2 0.84} {n clrb s1 0.84} {p xb xf 0.64}}
        set_wide_small_out {{n A xb 0.84} {n arm s2 0.84} {n clrb s1 0.84} {p xb xf 0.64} {p xb X 0.42} {n xb X 0.42}}
        set_widest {{n A xb 1.05} {n arm s2 1.05} {n clrb s1 1.05} {p xb xf 0.84}}
        small_out {{p xb X 0.42} {n xb X 0.42}}
        set_widest_out_084 {{n A xb 1.05} {n arm s2 1.05} {n clrb s1 1.05} {p xb xf 0.84} {p xb X 0.42} {n xb X 0.55}}
        set_wide_out_084 {{n A xb 0.84} {n arm s2 0.84} {n clrb s1 0.84} {p xb xf 0.84} {p xb X 0.42} {n xb X 0.55}}
        set_widest_out_084_nor {{n A xb 1.05} {n arm s2 1.05} {n clrb s1 1.05} {p xb xf 0.84} {p xb X 0.42} {n xb X 0.64}
            {p D_N n1 0.84} {p D clrb 0.84}}
        balanced {{n A xb 1.05} {n arm s2 1.05} {n clrb s1 0.84} {p xb xf 0.84} {p xb X 0.42} {n xb X 0.55}
            {p D_N n1 0.84} {p D clrb 0.84}}
        balanced_release {{n A xb 1.05} {n arm s2 1.05} {n clrb s1 0.84} {p xb xf 0.84} {p xb X 0.42} {n xb X 0.55}
            {p D_N n1 0.84} {p D clrb 0.84} {n D clrb 0.84} {n D_N clrb 0.84}}
    }
}

# One device line of a flat netlist with its edits applied. A device that
# an edit names takes the new width, with ad and as scaled by it and pd and
# ps grown by twice the change. Returns {line matched-edit-indices}.
proc stretch_probe::edit_line {line edits} {
    if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> name drain gate source body model rest]} {
        return [list $line {}]
    }
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    set matched {}
    set index 0
    foreach edit $edits {
        lassign $edit kind net terminal width
        if {$kind eq $type && $gate eq $net && ($drain eq $terminal || $source eq $terminal)} {
            if {![regexp {\mw=([0-9.]+)} $rest -> old]} {
                error "stretch_probe: $name has no width"
            }
            set scale [expr {$width / $old}]
            foreach key {ad as} {
                if {[regexp "\\m$key=(\[0-9.eE+-\]+)" $rest -> value]} {
                    regsub "\\m$key=\[0-9.eE+-\]+" $rest "$key=[format %.6g [expr {$value * $scale}]]" rest
                }
            }
            foreach key {pd ps} {
                if {[regexp "\\m$key=(\[0-9.eE+-\]+)" $rest -> value]} {
                    regsub "\\m$key=\[0-9.eE+-\]+" $rest "$key=[format %.6g [expr {$value + 2 * ($width - $old)}]]" rest
                }
            }
            regsub {\mw=[0-9.]+} $rest "w=$width" rest
            lappend matched $index
        }
        incr index
    }
    return [list "$name $drain $gate $source $body $model $rest" $matched]
}

# The netlist with every edit applied. An edit that matches no device is an
# error, so a renamed net cannot turn a probe into a copy of the drawn cell.
proc stretch_probe::edit {text edits} {
    set lines {}
    set used {}
    foreach line [split $text \n] {
        lassign [edit_line $line $edits] line matched
        lappend lines $line
        lappend used {*}$matched
    }
    set index 0
    foreach edit $edits {
        if {$index ni $used} {
            error "stretch_probe: the edit {$edit} matches no device"
        }
        incr index
    }
    return [join $lines \n]
}

# The probe's runs: three searches, then a set, and a release from D with A
# low and with A high, each into 2 fF and each with its supply charge.
proc stretch_probe::runs {corner} {
    set cell srdr_stretch_1
    set runs {}
    foreach entry {{recovery D fall recovery} {pulse D rise pulse_clear} {pulse A rise pulse_high}} {
        lassign [dict get $stretch::bounds [lindex $entry 3]] lo hi
        lappend runs [stretch::search_run $cell $corner $entry $lo $hi]
    }
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set start $stretch::arc_start
    set ramp [deck::ramp_of_slew 0.025]
    foreach {id related state edge} {set A clear rise release_a_low D set_low fall release_a_high D set_high fall} {
        set waves [stretch::prefix $cell $vdd $state]
        dict set waves $related [stretch::rise_at $vdd $start $ramp]
        set from [expr {($start - 0.05) * 1e-9}]
        set to [expr {($start + 3.0) * 1e-9}]
        lappend runs [deck::transient $id $waves {X 0.002} [expr {$start + 3.05}] [list \
            delay "trig v([deck::node $related]) val=$half rise=1 targ v(x) val=$half $edge=1" \
            q "integ i(vvpwr) from=$from to=$to" qb "integ i(vvpb) from=$from to=$to"]]
    }
    return $runs
}

proc stretch_probe::run {step corner_name extracted folder} {
    variable steps
    if {![dict exists $steps $step]} {
        error "stretch_probe: no step $step"
    }
    set corner [corners::get [file join $::root signoff skril.limits.toml] $corner_name]
    set handle [open $extracted]
    set text [read $handle]
    close $handle
    file mkdir $folder
    set netlist [file join $folder $step.$corner_name.spice]
    set handle [open $netlist w]
    puts $handle [edit $text [dict get $steps $step]]
    close $handle

    set deck [file join $folder $step.$corner_name.deck]
    set count [deck::write_runs srdr_stretch_1 $corner $netlist $deck [runs $corner]]
    set vdd [dict get $corner vdd]
    set figures {}
    foreach line [run_ngspice srdr_stretch_1 $corner $deck $count] {
        set words [split $line]
        if {[lindex $words 0] eq "search"} {
            set values [results::fields $deck srdr_stretch_1 0 [lrange $words 4 end] {lo hi lo_works hi_works}]
            lappend figures [lindex $words 1]_[lindex $words 2]_ps [stretch::edge srdr_stretch_1 [lrange $words 1 3] $values]
        } else {
            set values [results::fields $deck srdr_stretch_1 0 [lrange $words 1 end] {delay q qb}]
            lappend figures [lindex $words 0]_ps [format %.0f [expr {[dict get $values delay] * 1e12}]] \
                [lindex $words 0]_fj [format %.1f [expr {-([dict get $values q] + [dict get $values qb]) * $vdd * 1e15}]]
        }
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh doc/sizing/stretch_probe.tcl STEP CORNER \[EXTRACTED\]"
        exit 2
    }
    lassign $argv step corner extracted
    if {$extracted eq ""} {
        set extracted [file join $root build extracted srdr_stretch_1.spice]
    }
    if {[catch {stretch_probe::run $step $corner $extracted [file join $root build sizing stretch]} figures]} {
        puts stderr $figures
        exit 1
    }
    puts "$step $corner $figures"
}
