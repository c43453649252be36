# Bottom-plate load check
source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $repository check plate_load.py]
set cases [file join $repository tests cases plate_load]
set folder [test_folder plate_load]

# Run the script and return its exit code and output
proc run_load {args} {
    set code [catch {exec python3 $::script {*}$args 2>@1} output]
    return [list $code [string map {"child process exited abnormally" ""} $output]]
}

# Value of one column of one bit's row in the printed table
proc column {output bit index} {
    foreach line [split $output \n] {
        if {[llength $line] == 7 && [lindex $line 0] eq $bit} {
            return [lindex $line $index]
        }
    }
    error "no row for bit $bit in: $output"
}

puts "plate_load: fit"
test fit-exact {loads of 0.96 fF a um and 59 fF give those figures back} -body {
    lassign [run_load --fit [file join $cases linear.txt]] code output
    list $code [string trim $output]
} -result [list 0 "width_f_um = 0.9600\nroute_f = 5.9000e-14"]

test fit-reversed {the same plates in the reverse order give the same fit} -body {
    lassign [run_load --fit [file join $cases reversed.txt]] code output
    list $code [string trim $output]
} -result [list 0 "width_f_um = 0.9600\nroute_f = 5.9000e-14"]

test fit-flat {plates that all have the same width fail} -body {
    lassign [run_load --fit [file join $cases flat.txt]] code output
    list $code [string trim $output]
} -result {1 {plate_load: every plate has the same switch width, so the fit has no slope}}

test fit-garbled {a load that is not a number fails and names its line} -body {
    lassign [run_load --fit [file join $cases garbled.txt]] code output
    list $code [string match "*garbled.txt:4: 'lots' is not a number*" $output]
} -result {1 1}

test fit-missing {a table that does not exist fails} -body {
    lassign [run_load --fit [file join $folder no_such.txt]] code output
    list $code [string match "*no_such.txt does not exist*" $output]
} -result {1 1}

puts "plate_load: netlist"
test plate-wiring {wiring on a plate adds its pieces and its neighbour, and its coupling to X goes to the MIM} -body {
    lassign [run_load --kit sky130A --corner tt --netlist [file join $cases bridge_dac.spice]] code output
    set mim_10 [column $output 10 1]
    set mim_9 [column $output 9 1]
    list $code [column $output 10 2] [column $output 9 2] [expr {abs($mim_10 - 2 * $mim_9 - 2.0) < 0.15}] \
        [format %.3f [expr {325.0 / $mim_10}]] [column $output 10 5]
} -result [list 0 325.0 165.0 1 [format %.3f [expr {325.0 / 641.1}]] 0.507]

test plate-switch {a switch drain on a plate adds its width and its capacitance} -body {
    lassign [run_load --kit sky130A --corner tt --netlist [file join $cases bridge_dac.spice]] code output
    list $code [column $output 0 4] [expr {[column $output 0 3] > 0}] [column $output 1 4] [column $output 1 3]
} -result {0 1.00 1 0.00 0.0}

test plate-missing {a netlist without bottom plate 3 fails and names it} -body {
    set handle [open [file join $cases bridge_dac.spice]]
    set text [string map {bp[3] bq[3]} [read $handle]]
    close $handle
    set path [file join $folder no_plate.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lassign [run_load --kit sky130A --corner tt --netlist $path] code output
    list $code [string match "*lacks bottom plate bp\\\[3\\\]*" $output]
} -result {1 1}

test netlist-missing {a netlist that does not exist fails} -body {
    lassign [run_load --kit sky130A --corner tt --netlist [file join $folder no_such.spice]] code output
    list $code [string match "*no_such.spice does not exist*" $output]
} -result {1 1}

test arguments-missing {a run without a netlist or a table fails} -body {
    lassign [run_load --kit sky130A] code output
    list $code [string match "*give --kit, --corner and --netlist, or --fit*" $output]
} -result {1 1}

file delete -force $folder
cleanupTests
