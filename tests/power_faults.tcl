# Planted faults of the power model. Each patch goes onto a copy of char/,
# whose Liberty writer then works from the characterisation results in
# build/char, and the power check must fail the named items of every cell at
# every corner, whatever the pending list says.
#
#   tclsh tests/power_faults.tcl VALUES CELL ...

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char power.tcl]

set faults {
    power_tables_swapped {rise_power fall_power}
    leakage_doubled {leakage}
}

proc planted {name cells corners values} {
    global root
    set copy [file join $root build power faults $name]
    file delete -force $copy
    file mkdir [file join $copy signoff] [file join $copy build] [file join $copy lib]
    file copy [file join $root char] [file join $copy char]
    file copy [file join $root signoff skril.limits.toml] [file join $copy signoff]
    file link -symbolic [file join $copy build lef] [file join $root build lef]

    set patch [file join $root tests faults $name.patch]
    if {[catch {exec patch -p1 --batch --forward -d $copy -i $patch} message]} {
        error "power fault $name: the patch does not apply ($message)"
    }
    foreach corner $corners {
        set liberty [file join $copy lib skril__$corner.lib]
        if {[catch {exec tclsh [file join $copy char liberty.tcl] $corner $liberty [file join $root build char] {*}$cells} message]} {
            error "power fault $name: the patched Liberty writer failed at $corner ($message)"
        }
    }

    set items {}
    foreach cell $cells {
        foreach corner $corners {
            lappend items {*}[power::check $cell $corner [file join $copy lib skril__$corner.lib] $values [file join $copy sta]]
        }
    }
    return $items
}

proc main {values_path cells} {
    global root faults
    set values [power::values $values_path]
    set corners [dict keys [corners::read [file join $root signoff skril.limits.toml]]]
    set missed 0
    dict for {name expected} $faults {
        set items [planted $name $cells $corners $values]
        foreach cell $cells {
            foreach corner $corners {
                foreach item_name $expected {
                    set item [lsearch -inline -index 1 $items $cell/$corner/$item_name]
                    if {$item eq ""} {
                        puts "power fault $name: no item $cell/$corner/$item_name"
                        incr missed
                    } elseif {[dict get $item pass]} {
                        puts [format "power fault %s: %s passes at ratio %.3f, so the fault is not caught" $name $cell/$corner/$item_name [dict get $item ratio]]
                        incr missed
                    } else {
                        puts [format "power fault %s: %s fails at ratio %.3f" $name $cell/$corner/$item_name [dict get $item ratio]]
                    }
                }
            }
        }
    }
    puts "power faults: [dict size $faults] planted, $missed items not caught"
    return $missed
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tests/power_faults.tcl VALUES CELL ..."
    exit 2
}
if {[catch {main [lindex $argv 0] [lrange $argv 1 end]} missed]} {
    puts stderr $missed
    exit 1
}
exit [expr {$missed > 0}]
