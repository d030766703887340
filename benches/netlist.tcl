# Reads a flat transistor netlist of one cell: the extracted SPICE that
# signoff writes, or a CDL. Resistors join the nets at their ends, capacitors
# are kept for the hand calculation of energy, and any other line that is not
# a MOS device is an error.

namespace eval netlist {
    # Device capacitance of the kit's tt models at zero bias, per um2 of gate
    # or junction area and per um of width or junction perimeter: the oxide
    # (3.9 eps0 over toxe of 4.148 and 4.23 nm), the gate overlap on each side
    # (cgso, with cgsl on the pfet), and the source and drain junctions (cj
    # and cjsw of nsd in pwell and psd in nwell).
    variable oxide {n 8.32e-15 p 8.16e-15}
    variable overlap {n 0.245e-15 p 0.067e-15}
    variable junction {n 1.35e-15 p 0.743e-15}
    variable sidewall {n 0.0367e-15 p 0.0924e-15}
}

proc netlist::fail {path text} {
    error "netlist: $path: $text"
}

# Returns a dict with ports, devices (each {name kind drain gate source
# width length sizes}, sizes holding ad, as, pd and ps where given), nets,
# and capacitors (each {a b farads}). kind is n or p.
proc netlist::read {path cell} {
    if {![file readable $path]} {
        fail $path "the file is missing"
    }
    set handle [open $path]
    set text [string map {"\n+" " "} [::read $handle]]
    close $handle

    set inside 0
    set ended 0
    set ports {}
    set devices {}
    set joins {}
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lmap word [lrange $words 2 end] {if {[string first = $word] >= 0} break; set word}]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            set ended 1
            continue
        }
        switch -glob -- $head {
            x* - m* {
                set model [expr {[string first = [lindex $words 5]] < 0 ? [lindex $words 5] : ""}]
                if {[llength $words] < 6 || $model eq ""} {
                    fail $path "line $number: cannot read '$line'"
                }
                switch -regexp -- $model {
                    {nfet} { set kind n }
                    {pfet} { set kind p }
                    default { fail $path "line $number: $model is not a MOS device, so the netlist is not flat" }
                }
                set width ""
                set length ""
                set sizes [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
                        continue
                    }
                    set key [string tolower $key]
                    if {$key in {w l ad as pd ps}} {
                        if {![string is double -strict $value]} {
                            fail $path "line $number: $key=$value is no number"
                        }
                        switch -- $key {
                            w { set width $value }
                            l { set length $value }
                            default { dict set sizes $key $value }
                        }
                    }
                }
                lassign [lrange $words 1 3] drain gate source
                lappend devices [list [lindex $words 0] $kind $drain $gate $source $width $length $sizes]
            }
            r* {
                if {[llength $words] < 3} {
                    fail $path "line $number: cannot read '$line'"
                }
                lappend joins [lrange $words 1 2]
            }
            c* {
                set value [value [lindex $words 3]]
                if {[llength $words] < 4 || $value eq ""} {
                    fail $path "line $number: cannot read '$line'"
                }
                lappend capacitors [list [lindex $words 1] [lindex $words 2] $value]
            }
            default {
                fail $path "line $number: cannot read '$line'"
            }
        }
    }
    if {!$ended} {
        fail $path "no complete subcircuit $cell"
    }
    if {![llength $devices]} {
        fail $path "$cell has no devices"
    }

    # Nets joined by resistors take the name of the first one met.
    set alias [dict create]
    foreach pair $joins {
        lassign $pair a b
        set a [root $alias $a]
        set b [root $alias $b]
        if {$a ne $b} {
            dict set alias $b $a
        }
    }
    set merged {}
    foreach device $devices {
        foreach index {2 3 4} {
            lset device $index [root $alias [lindex $device $index]]
        }
        lappend merged $device
    }
    set nets [lsort -unique [concat {*}[lmap device $merged {lrange $device 2 4}]]]
    set joined {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        lappend joined [list [root $alias $a] [root $alias $b] $value]
    }
    return [dict create ports $ports devices $merged nets $nets capacitors $joined]
}

# Capacitance on a net, by hand: every wiring capacitor that touches it,
# and the gates, overlaps and junctions of the devices on it. A device with
# no junction sizes fails, since its diffusion would count as nothing.
proc netlist::capacitance {design net} {
    variable oxide
    variable overlap
    variable junction
    variable sidewall
    set total 0.0
    foreach capacitor [dict get $design capacitors] {
        lassign $capacitor a b value
        if {($a eq $net) != ($b eq $net)} {
            set total [expr {$total + $value}]
        }
    }
    foreach device [dict get $design devices] {
        lassign $device name kind drain gate source width length sizes
        if {$gate eq $net} {
            set total [expr {$total + [dict get $oxide $kind] * $width * $length + 2 * [dict get $overlap $kind] * $width}]
        }
        foreach {end area perimeter} [list $drain ad pd $source as ps] {
            if {$end ne $net} {
                continue
            }
            if {![dict exists $sizes $area] || ![dict exists $sizes $perimeter]} {
                error "netlist: $name has no $area and $perimeter, so its junction on $net is unknown"
            }
            set total [expr {$total + [dict get $junction $kind] * [dict get $sizes $area] \
                + [dict get $sidewall $kind] * [dict get $sizes $perimeter] + [dict get $overlap $kind] * $width}]
        }
    }
    return $total
}

# A SPICE number with its scale letters, or "" where it is none.
proc netlist::value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> number scale]} {
        return ""
    }
    set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $scale]]
    return [expr {$number * $factor}]
}

proc netlist::root {alias net} {
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}
