# The Magic scripts that write a cell's GDS and LEF from its .mag.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $tests_dir lib magic.tcl]

set run [file join $root build tests magic]
file delete -force $run
set cell srdr_and2_1
set mag [file join $root cells $cell $cell.mag]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the cell's .mag in its own run folder, with each from-to pair of
# lines replaced; returns the copy's path.
proc edited_copy {folder name pairs} {
    set text [read_text $::mag]
    foreach {from to} $pairs {
        if {[string first $from $text] < 0} {
            error "no line \"$from\" in $::mag"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::run $folder $name.mag]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The last line that the script printed before Magic exited with its status.
proc failure {script folder settings} {
    if {![catch {magic_script $script [file join $::run $folder] $settings} output]} {
        return "no failure"
    }
    foreach line [lreverse [split $output \n]] {
        if {[string match "$script: *" $line]} {
            return $line
        }
    }
    return "no message in: $output"
}

# GDS

test gdswrite-1.0 {a run without CELL fails naming it} -body {
    failure gds.tcl unset [list GDS [file join $run unset nokit_1.gds]]
} -result "gds.tcl: set CELL in the environment"

test gdswrite-1.1 {a missing .mag fails naming the file} -body {
    failure gds.tcl nokit [list CELL nokit_1 GDS [file join $run nokit nokit_1.gds]]
} -result "gds.tcl: cannot read [file join $root cells nokit_1 nokit_1.mag]"

test gdswrite-1.2 {a .mag of another name fails} -body {
    failure gds.tcl other [list CELL nokit_1 GDS [file join $run other nokit_1.gds] MAG $mag]
} -result "gds.tcl: $mag does not hold cell nokit_1"

test gdswrite-1.3 {a .mag without FIXED_BBOX fails} -body {
    set path [edited_copy unbounded $cell [list "string FIXED_BBOX 0 0 1632 666\n" ""]]
    failure gds.tcl unbounded [list CELL $cell GDS [file join $run unbounded $cell.gds] MAG $path]
} -result "gds.tcl: [file join $run unbounded $cell.mag] has no FIXED_BBOX"

test gdswrite-1.4 {the cell's own .mag writes a GDS} -body {
    set path [file join $run written $cell.gds]
    magic_script gds.tcl [file join $run written] [list CELL $cell GDS $path]
    expr {[file size $path] > 0}
} -result 1

# LEF

proc lef_failure {folder pairs} {
    set path [edited_copy $folder $::cell $pairs]
    failure lef.tcl $folder [list CELL $::cell LEF [file join $::run $folder $::cell.lef] MAG $path]
}

test lefwrite-1.1 {an output drawn as an input fails} -body {
    lef_failure input [list "port 9 nsew signal output" "port 9 nsew signal input"]
} -result "lef.tcl: [file join $run input $cell.mag]: port X is index, class and use\
    9 input signal, the symbol's pin 9 output signal"

test lefwrite-1.2 {VNB and VPB in each other's order fail on both} -body {
    lef_failure order [list "port 6 nsew ground" "port 7 nsew ground" "port 7 nsew power" "port 6 nsew power"]
} -result "lef.tcl: [file join $run order $cell.mag]: port VNB is index, class and use\
    7 bidirectional ground, the symbol's pin 6 bidirectional ground; port VPB is index, class and use\
    6 bidirectional power, the symbol's pin 7 bidirectional power"

test lefwrite-1.3 {a symbol pin with no port fails} -body {
    lef_failure unlabelled [list \
        "flabel locali s 415 242 449 276 0 FreeSans 200 0 0 0 A\nport 1 nsew signal input\n" ""]
} -result "lef.tcl: [file join $run unlabelled $cell.mag]: the symbol's pin A has no port"

test lefwrite-1.4 {a port that the symbol lacks fails} -body {
    lef_failure extra [list "<< properties >>" \
        "flabel locali s 1375 390 1409 424 0 FreeSans 200 0 0 0 Y\nport 11 nsew signal output\n<< properties >>"]
} -result "lef.tcl: [file join $run extra $cell.mag]: port Y is not a pin of the symbol"

test lefwrite-1.5 {a missing .mag fails naming the file} -body {
    failure lef.tcl missing [list CELL $cell LEF [file join $run missing $cell.lef] MAG [file join $run missing $cell.mag]]
} -result "lef.tcl: cannot read [file join $run missing $cell.mag]"

test lefwrite-1.6 {a cell with no symbol fails naming the file} -body {
    failure lef.tcl nosymbol [list CELL nokit_1 LEF [file join $run nosymbol nokit_1.lef]]
} -result "lef.tcl: cannot read [file join $root cells nokit_1 nokit_1.sym]"

# A second Magic holding the .mag

# make writes the GDS and the LEF of a cell at the same time, and a Magic that
# finds the .mag locked by another used to open it read-only and fail.
test locked-1.1 {the LEF is written while another Magic holds the .mag open} -body {
    set folder [file join $run locked]
    file mkdir $folder
    set holder [file join $folder hold.tcl]
    set channel [open $holder w]
    puts $channel "load [file rootname $mag]\nafter 20000\nquit -noprompt"
    close $channel
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set pid [exec magic -dnull -noconsole -rcfile $rcfile $holder > [file join $folder hold.log] 2>@1 &]
    after 5000
    set lef [file join $folder $cell.lef]
    set status [catch {magic_script lef.tcl $folder [list CELL $cell LEF $lef]} output]
    catch {exec kill $pid}
    list $status [file exists $lef]
} -result {0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0} {
    exit [expr {$failed != 0}]
}
